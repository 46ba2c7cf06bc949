import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator_offset.sp"
sys.path.insert(0, str(ROOT / "benches"))
import comparator_offset_post  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

# STAND-IN CELLS
# A comparator that judges vtop against vcmh plus a known offset at every instant, and plain
# resistors for the bias generator, the kit cells and the kit device. The names and pins are the
# deck's.
STAND_IN = """
.subckt bias_vgsr vdd vss en ibias ibias_vcm
rbias ibias vss 100k
rvcm ibias_vcm vss 100k
.ends bias_vgsr
.subckt cparasitic a b c=1f
ccap a b {c}
.ends cparasitic
.subckt sg13_lv_nmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
rchannel d s 1meg
.ends sg13_lv_nmos
.subckt sg13g2_buf_2 x a vdd vss
bx x vss v=v(a)
.ends sg13g2_buf_2
.subckt sg13g2_inv_1 y a vdd vss
by y vss v=v(vdd)-v(a)
.ends sg13g2_inv_1
.subckt comparator vdd vss vtop vcmh ibias clk dp dn
bdn dn vss v={dn}
bdp dp vss v={dp}
.ends comparator
"""


def run_deck(tmp_path, dn, dp):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, rest = DECK.read_text().split("\n", 1)
    cells = STAND_IN.replace("{dn}", dn).replace("{dp}", dp)
    (tmp_path / "ramp.sp").write_text(title + "\n.param vdd=1.2\n" + cells + rest)
    result = subprocess.run([ngspice, "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return result.stdout + result.stderr


def ideal(offset_mv):
    """dn high when vtop is above vcmh by more than the offset, dp high otherwise."""
    threshold = f"(v(vcmh) + {offset_mv}m)"
    return f"v(vdd)*u(v(vtop) - {threshold})", f"v(vdd)*u({threshold} - v(vtop))"


def figures(tmp_path):
    data = read_wrdata(tmp_path / "comparator_offset.dat", columns=5)
    return comparator_offset_post.offsets(*data.T)


# KNOWN ANSWERS
# Each threshold lies midway between two trials 0.1 mV apart, and the decision is read 400 ns
# after the edge, while the ramp moves 0.04 mV, so the offset is known to about 0.1 mV.
@pytest.mark.parametrize("offset_mv", [1.3, -2.7])
def test_offset_of_a_known_threshold(tmp_path, offset_mv):
    log = run_deck(tmp_path, *ideal(offset_mv))
    assert "Error" not in log
    offset, hysteresis = figures(tmp_path)
    assert offset * 1e3 == pytest.approx(offset_mv, abs=0.1)
    assert hysteresis * 1e3 < 0.1


def test_measured_ramp_spans_two_millivolts_around_the_threshold(tmp_path):
    # The stand-in judges the input 400 ns after the edge, when the coarse ramp has moved
    # 0.2 mV on, so its coarse place lies up to 0.45 mV from the threshold: the measured ramp
    # must still reach 0.5 mV past the threshold on either side.
    run_deck(tmp_path, *ideal(-2.7))
    data = read_wrdata(tmp_path / "comparator_offset.dat", columns=5)
    difference = (data[:, 4] - data[:, 5]) * 1e3
    assert difference.max() - difference.min() == pytest.approx(2.0, abs=0.05)
    assert difference.min() < -2.7 - 0.5 and difference.max() > -2.7 + 0.5


# FAILURES
def test_threshold_outside_the_coarse_ramp_leaves_no_record(tmp_path):
    log = run_deck(tmp_path, *ideal(5.0))
    assert "Error: 0 changes of decision in the coarse ramp" in log
    with pytest.raises(MeasureError, match="missing"):
        figures(tmp_path)


def test_undecided_comparator_leaves_no_record(tmp_path):
    log = run_deck(tmp_path, "0.5*v(vdd)", "0.5*v(vdd)")
    assert "Error: dp and dn agree" in log
    with pytest.raises(MeasureError, match="missing"):
        figures(tmp_path)

