import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
LSB_MV = 1000.0 / 256
RESOLUTION_LSB = 1.0 / 256

# STAND-IN CONVERTER
# An ideal comparator on vin with a known threshold, and a top plate that steps by a known
# amount when the top-plate gate falls. The nodes carry the names that the deck probes.
STAND_IN = """
.subckt stand_in_sampler vcm sample_in top_rst_in vtop vcmh
rtop top_rst_in top 1k
ctop top 0 0.5p
rtrack sample_in track 1k
ctrack track 0 10p
bvtop vtop 0 v=v(vcm) + {injection}*u(0.6 - v(top))
bvcmh vcmh 0 v=v(vcm)
.ends stand_in_sampler

.subckt sar_adc vdd vss vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn
bvcm vcm 0 v=0.45*v(vref)
xsampler vcm sample_in top_rst_in vtop vcmh stand_in_sampler
bdp dp vss v={dp}
bdn dn vss v={dn}
.ends sar_adc
"""


def comparator(offset_lsb):
    threshold = f"(v(vref)/2 + {offset_lsb}*v(vref)/256)"
    return f"v(vdd)*u(v(vin) - {threshold})", f"v(vdd)*u({threshold} - v(vin))"


def run_deck(tmp_path, dp, dn, injection_v=0.0):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = DECK.read_text()
    assert ".include cells/sar_adc.spice" in text
    title, rest = text.split("\n", 1)
    stand_in = STAND_IN.replace("{injection}", repr(injection_v)).replace("{dp}", dp).replace("{dn}", dn)
    deck = title + "\n.param vdd=1.2\n.param vref=1.0\n" + rest.replace(".include cells/sar_adc.spice", stand_in)
    path = tmp_path / "offset.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


# KNOWN ANSWERS
def test_threshold_above_mid_scale_is_positive(tmp_path):
    figures, _ = run_deck(tmp_path, *comparator(1.3), injection_v=-0.3e-3)
    assert figures["offset_lsb"] == pytest.approx(1.3, abs=RESOLUTION_LSB)
    assert figures["offset_mv"] == pytest.approx(1.3 * LSB_MV, abs=RESOLUTION_LSB * LSB_MV)
    assert figures["offset_abs_lsb"] == pytest.approx(1.3, abs=RESOLUTION_LSB)
    assert figures["injection_mv"] == pytest.approx(-0.3, abs=1e-3)


def test_threshold_below_mid_scale_is_negative(tmp_path):
    figures, _ = run_deck(tmp_path, *comparator(-2.7), injection_v=0.5e-3)
    assert figures["offset_lsb"] == pytest.approx(-2.7, abs=RESOLUTION_LSB)
    assert figures["offset_mv"] == pytest.approx(-2.7 * LSB_MV, abs=RESOLUTION_LSB * LSB_MV)
    assert figures["offset_abs_lsb"] == pytest.approx(2.7, abs=RESOLUTION_LSB)
    assert figures["injection_mv"] == pytest.approx(0.5, abs=1e-3)


# FAILURES
def test_undecided_comparator_gives_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, "0.5*v(vdd)", "0.5*v(vdd)")
    assert "offset_lsb" not in figures and "offset_abs_lsb" not in figures
    assert "Error: no clean decision" in log


def test_threshold_outside_the_window_gives_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, *comparator(9.0))
    assert "offset_lsb" not in figures and "offset_abs_lsb" not in figures
    assert "Error: MSB threshold outside" in log
