import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_noise_post as noise  # noqa: E402
import comparator_offset_post as offset  # noqa: E402
import comparator_timing_post as timing  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.2
STEP = 0.1e-9
EDGE = 2e-9


# SYNTHETIC RECORDS
def clock(time):
    phase = np.mod(time - 0.5e-6, 1e-6)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - 0.5e-6) / EDGE, 0, 1)
    return SUPPLY * (rising - falling) * (time >= 0.5e-6)


def comparator(time, clk, vtop, vcmh, delays, threshold=0.0, swap=False):
    """Ideal latch: decides at each rising clk edge after its delay, holds until the next."""
    edges = timing.crossings(time, clk, SUPPLY / 2, rising=True)
    dp = np.zeros_like(time)
    state = 0.0
    previous = 0
    for number, edge in enumerate(edges):
        index = np.searchsorted(time, edge)
        dp[previous:index] = state
        before = np.searchsorted(time, edge - 2e-9)
        high = vcmh[before] - vtop[before] > threshold
        new = SUPPLY if high != swap else 0.0
        settle = np.searchsorted(time, edge + delays[number % len(delays)])
        dp[index:settle] = state
        state = new
        previous = settle
    dp[previous:] = state
    return dp, SUPPLY - dp


def trial_record(differences, delays, threshold=0.0, swap=False):
    time = np.arange(0, len(differences) * 1e-6 + 0.2e-6, STEP)
    clk = clock(time)
    vcmh = np.full_like(time, 0.45)
    # inputs change as each evaluation ends, as in the deck
    period = np.clip(((time - 2e-9) // 1e-6).astype(int), 0, len(differences) - 1)
    vtop = 0.45 + np.array(differences)[period]
    dp, dn = comparator(time, clk, vtop, vcmh, delays, threshold, swap)
    return time, clk, dp, dn, vtop, vcmh


SEQUENCE = [1e-3, -1e-3, 1e-3, -1e-3, 0.5, -0.5e-3, -0.5, 0.5e-3]


# TIMING
def test_decision_time_is_the_worst_small_trial():
    record = trial_record(SEQUENCE, [3e-9, 5e-9])
    assert timing.decision_time(timing.trials(*record)) == pytest.approx(5e-9, abs=0.2e-9)
    record = trial_record(SEQUENCE, [5e-9, 3e-9])
    assert timing.decision_time(timing.trials(*record)) == pytest.approx(5e-9, abs=0.2e-9)


def test_right_decisions_count_no_errors():
    records = timing.trials(*trial_record(SEQUENCE, [3e-9]))
    assert sum(record["wrong"] for record in records) == 0
    assert timing.memory_errors(records) == 0


def test_swapped_outputs_are_all_wrong():
    records = timing.trials(*trial_record(SEQUENCE, [3e-9], swap=True))
    assert sum(record["wrong"] for record in records) == len(SEQUENCE)
    with pytest.raises(MeasureError):
        timing.decision_time(records)


def test_offset_latch_fails_memory_trials_only():
    records = timing.trials(*trial_record(SEQUENCE, [3e-9], threshold=0.7e-3))
    wrong = [record["difference"] for record in records if record["wrong"]]
    assert wrong == [pytest.approx(0.5e-3, abs=1e-6)]
    assert timing.memory_errors(records) == 1


def test_memory_trials_must_be_present():
    records = timing.trials(*trial_record([1e-3, -1e-3, 1e-3, -1e-3], [3e-9]))
    with pytest.raises(MeasureError):
        timing.memory_errors(records)


def test_kickback_reads_the_largest_bump_after_an_edge():
    time, clk, dp, dn, vtop, vcmh = trial_record(SEQUENCE, [3e-9])
    bump = (time > 2.501e-6) & (time < 2.510e-6)
    vcmh = vcmh + 0.7e-3 * bump
    vtop = vtop - 0.2e-3 * bump
    assert timing.kickback(time, clk, vcmh) == pytest.approx(0.7e-3, rel=0.01)
    assert timing.kickback(time, clk, vtop) == pytest.approx(0.2e-3, rel=0.01)
    assert timing.kickback(time, clk, vtop, vcmh - vtop, 1.5e-3) == pytest.approx(0.2e-3, rel=0.01)


def test_flat_clock_fails():
    time, clk, dp, dn, vtop, vcmh = trial_record(SEQUENCE, [3e-9])
    with pytest.raises(MeasureError):
        timing.trials(time, np.zeros_like(clk), dp, dn, vtop, vcmh)


def test_timing_main_fails_on_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        timing.main()
    (tmp_path / "comparator_timing.dat").write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 nan? 1 1\n")
    with pytest.raises(MeasureError):
        timing.main()


# OFFSET
def ramp_record(up_threshold, down_threshold):
    time = np.arange(0, 40.2e-6, 0.5e-9)
    clk = clock(time)
    half = 20e-6
    vtop = np.where(time < half, 0.448 + 0.004 * time / half, 0.452 - 0.004 * (time - half) / half)
    vcmh = np.full_like(time, 0.45)
    edges = timing.crossings(time, clk, SUPPLY / 2, rising=True)
    dp = np.zeros_like(time)
    for edge in edges:
        threshold = up_threshold if edge < half else down_threshold
        level = np.interp(edge - 2e-9, time, vtop - vcmh)
        dp[time >= edge] = SUPPLY if level < threshold else 0.0
    return time, clk, dp, SUPPLY - dp, vtop, vcmh


def test_offset_and_hysteresis_from_both_ramps():
    found, hysteresis = offset.offsets(*ramp_record(1.0e-3, 0.6e-3))
    assert found == pytest.approx(0.8e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(0.4e-3, abs=0.15e-3)
    found, hysteresis = offset.offsets(*ramp_record(0.6e-3, 1.0e-3))
    assert found == pytest.approx(0.8e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(0.4e-3, abs=0.15e-3)


def test_offset_keeps_its_sign():
    found, _ = offset.offsets(*ramp_record(-1.3e-3, -1.3e-3))
    assert found == pytest.approx(-1.3e-3, abs=0.1e-3)


def test_offset_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        offset.offsets(*ramp_record(9e-3, 9e-3))


def test_two_changes_in_one_ramp_fail():
    inputs = np.linspace(-1e-3, 1e-3, 9)
    tops = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    with pytest.raises(MeasureError):
        offset.threshold(inputs, tops)


def test_offset_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        offset.main()


# NOISE
def test_flat_density_integrates_over_the_band():
    frequency = np.logspace(1, 9, 161)
    rms = noise.integrated_rms(frequency, np.full_like(frequency, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(1e9 - 10), rel=1e-6)


def test_single_pole_density_gives_its_noise_bandwidth():
    frequency = np.logspace(1, 9, 321)
    corner = 1e6
    density = 100e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 100e-9 * math.sqrt(corner * math.atan(1e9 / corner))
    assert noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=0.02)


def test_short_spectrum_fails():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.full_like(frequency, 1e-9))


def test_resistor_ratio_against_four_kt_r():
    resistance = 733e3
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    assert noise.resistor_ratio(expected, resistance, 27.0) == pytest.approx(1.0, rel=1e-6)
    assert noise.resistor_ratio(expected / 2, resistance, 27.0) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.resistor_ratio(expected, 0.0, 27.0)


def test_noise_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        noise.main()


def test_latch_noise_is_divided_by_the_gain():
    assert noise.referred_to_input(100e-6, 300e-6, 10.0) == pytest.approx(math.hypot(100e-6, 30e-6))
    assert noise.referred_to_input(300e-6, 100e-6, 10.0) == pytest.approx(math.hypot(300e-6, 10e-6))
    with pytest.raises(MeasureError):
        noise.referred_to_input(100e-6, 300e-6, 0.0)
    with pytest.raises(MeasureError):
        noise.referred_to_input(-100e-6, 300e-6, 10.0)


def write_noise_run(folder, latch_balance=0.0):
    frequency = np.logspace(1, 9, 161)
    resistance = 1.76e6
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)

    def spectrum(name, density):
        lines = [f"{f:.10e} {density:.10e}" for f in frequency]
        (folder / name).write_text("\n".join(lines) + "\n")

    spectrum("comparator_noise_spectrum.dat", 1e-6)
    spectrum("comparator_noise_latch.dat", 40e-9)
    (folder / "comparator_noise_gain.dat").write_text("10 20\n")
    (folder / "comparator_noise_check.dat").write_text(f"1e3 {resistor:.10e}\n")
    (folder / "comparator_noise_check_ohm.dat").write_text(f"0 {resistance:.10e}\n")
    (folder / "comparator_noise_latch_op.dat").write_text(f"1.2 {latch_balance:.6e} 1.2 0.6\n")


def test_noise_main_adds_the_latch(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise_run(tmp_path)
    noise.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    preamp = 1e-6 * math.sqrt(1e9 - 10) / 20
    latch = 40e-9 * math.sqrt(1e9 - 10)
    assert float(printed["preamp_noise_uv_rms"]) == pytest.approx(preamp * 1e6, rel=1e-4)
    assert float(printed["latch_noise_uv_rms"]) == pytest.approx(latch * 1e6, rel=1e-4)
    assert float(printed["noise_uv_rms"]) == pytest.approx(math.hypot(preamp, latch / 20) * 1e6, rel=1e-4)


def test_noise_main_fails_off_the_balanced_latch(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise_run(tmp_path, latch_balance=0.3)
    with pytest.raises(MeasureError):
        noise.main()


def test_noise_main_fails_without_the_latch_spectrum(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise_run(tmp_path)
    (tmp_path / "comparator_noise_latch.dat").unlink()
    with pytest.raises(MeasureError):
        noise.main()
