import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import vcm_wake_post as wake  # noqa: E402

LEVEL = 0.45


@pytest.fixture(autouse=True)
def released_hold(tmp_path, monkeypatch):
    """A hold flag that falls at 6 us, as the cell's does, and the supply it is read against."""
    time = np.linspace(0, 20e-6, 2001)
    write_run(tmp_path / "wake_hold.dat", time, np.where(time < 6e-6, 1.2, 1e-6))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


# KNOWN WAKE-UPS
def write_run(path, time, vcm):
    rows = [f"{t:.9e} {v:.9e}" for t, v in zip(time, vcm)]
    path.write_text("\n".join(rows) + "\n")


def rising(time, start, tau):
    """Vcm at zero until start, then an exponential approach to LEVEL."""
    return np.where(time < start, 0.0, LEVEL * (1 - np.exp(-(time - start) / tau)))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_known_wake_and_sample_error(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 20001)
    start, tau = 1e-6, 0.2e-6
    idle = rising(time, start, tau)
    conversion = idle.copy()
    during = (time >= 2.5e-6) & (time <= 4.5e-6)
    conversion[during] -= 0.004
    write_run(tmp_path / "vcm_idle.dat", time, idle)
    write_run(tmp_path / "vcm_wake.dat", time, conversion)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    wake.main()
    printed = figures(capsys)
    assert printed["vcm_settled_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert printed["vcm_level_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert printed["vcm_wake_mv"] == pytest.approx(4.0, abs=0.05)
    expected_us = (start + tau * np.log(LEVEL / 2e-3) - wake.EN_RISE) * 1e6
    assert printed["vcm_wake_us"] == pytest.approx(expected_us, abs=0.01)


def test_sample_error_has_no_sign(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 20001)
    idle = rising(time, 1e-6, 0.2e-6)
    for offset in (-0.006, 0.006):
        conversion = idle.copy()
        conversion[(time >= 2.5e-6) & (time <= 4.5e-6)] += offset
        write_run(tmp_path / "vcm_idle.dat", time, idle)
        write_run(tmp_path / "vcm_wake.dat", time, conversion)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VREF", "1.0")
        wake.main()
        assert figures(capsys)["vcm_wake_mv"] == pytest.approx(6.0, abs=0.05)


# SETTLED LEVEL
def run_level(tmp_path, monkeypatch, capsys, final, vref="1.0"):
    time = np.linspace(0, 20e-6, 20001)
    trace = rising(time, 1e-6, 0.2e-6) * final / LEVEL
    write_run(tmp_path / "vcm_idle.dat", time, trace)
    write_run(tmp_path / "vcm_wake.dat", time, trace)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", vref)
    wake.main()
    return figures(capsys)


def test_level_error_of_a_known_offset(tmp_path, monkeypatch, capsys):
    assert run_level(tmp_path, monkeypatch, capsys, 0.453)["vcm_level_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert run_level(tmp_path, monkeypatch, capsys, 0.446)["vcm_level_error_mv"] == pytest.approx(4.0, abs=0.01)


def test_level_follows_the_reference(tmp_path, monkeypatch, capsys):
    printed = run_level(tmp_path, monkeypatch, capsys, 0.453, vref="1.1")
    assert printed["vcm_level_error_mv"] == pytest.approx(42.0, abs=0.01)


def test_a_divider_off_by_a_factor_of_two_reads_its_whole_error(tmp_path, monkeypatch, capsys):
    assert run_level(tmp_path, monkeypatch, capsys, 0.225)["vcm_level_error_mv"] == pytest.approx(225.0, abs=0.01)
    assert run_level(tmp_path, monkeypatch, capsys, 0.9)["vcm_level_error_mv"] == pytest.approx(450.0, abs=0.01)


def test_a_buffer_that_never_wakes_reads_the_whole_level(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 2001)
    dead = np.full_like(time, 1e-4)
    write_run(tmp_path / "vcm_idle.dat", time, dead)
    write_run(tmp_path / "vcm_wake.dat", time, dead)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    wake.main()
    printed = figures(capsys)
    assert printed["vcm_wake_mv"] == pytest.approx(0.0, abs=1e-6)
    assert printed["vcm_level_error_mv"] == pytest.approx(449.9, abs=0.01)


# FAILURES
def test_a_vcm_that_never_settles_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 2001)
    ramp = LEVEL * time / time[-1]
    write_run(tmp_path / "vcm_idle.dat", time, ramp + 0.01 * np.sin(time * 3e6))
    write_run(tmp_path / "vcm_wake.dat", time, ramp)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        wake.main()


def test_a_short_record_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 10e-6, 1001)
    write_run(tmp_path / "vcm_idle.dat", time, rising(time, 1e-6, 0.5e-6))
    write_run(tmp_path / "vcm_wake.dat", time, rising(time, 1e-6, 0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        wake.main()


def test_a_missing_run_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 2001)
    write_run(tmp_path / "vcm_wake.dat", time, rising(time, 1e-6, 0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        wake.main()


def test_a_garbled_run_fails(tmp_path, monkeypatch):
    (tmp_path / "vcm_wake.dat").write_text("0 0\n1e-6 0.4?\n")
    (tmp_path / "vcm_idle.dat").write_text("0 0\n1e-6 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        wake.main()


def test_a_missing_reference_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 2001)
    write_run(tmp_path / "vcm_idle.dat", time, rising(time, 1e-6, 0.5e-6))
    write_run(tmp_path / "vcm_wake.dat", time, rising(time, 1e-6, 0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(measure.MeasureError):
        wake.main()
    monkeypatch.setenv("SIGNOFF_VREF", "1.0V")
    with pytest.raises(measure.MeasureError):
        wake.main()


# WAKE-UP HOLD
def hold_figure(tmp_path, monkeypatch, capsys, hold, vdd="1.2"):
    time = np.linspace(0, 20e-6, 2001)
    trace = rising(time, 1e-6, 0.2e-6)
    write_run(tmp_path / "vcm_idle.dat", time, trace)
    write_run(tmp_path / "vcm_wake.dat", time, trace)
    write_run(tmp_path / "wake_hold.dat", time, hold(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    wake.main()
    return figures(capsys)["wake_hold_unreleased"]


def test_a_released_hold_reads_zero(tmp_path, monkeypatch, capsys):
    assert hold_figure(tmp_path, monkeypatch, capsys, lambda t: np.where(t < 6e-6, 1.2, -2e-6)) == 0


def test_a_hold_that_never_lets_go_reads_one(tmp_path, monkeypatch, capsys):
    assert hold_figure(tmp_path, monkeypatch, capsys, lambda t: np.full_like(t, 1.19)) == 1


def test_a_hold_that_falls_and_rises_again_reads_one(tmp_path, monkeypatch, capsys):
    assert hold_figure(tmp_path, monkeypatch, capsys, lambda t: np.where((t > 6e-6) & (t < 15e-6), 0.0, 1.2)) == 1


def test_the_hold_is_read_against_the_supply(tmp_path, monkeypatch, capsys):
    assert hold_figure(tmp_path, monkeypatch, capsys, lambda t: np.full_like(t, 0.7), vdd="1.08") == 1
    assert hold_figure(tmp_path, monkeypatch, capsys, lambda t: np.full_like(t, 0.7), vdd="1.5") == 0


def test_a_missing_hold_record_or_supply_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 2001)
    write_run(tmp_path / "vcm_idle.dat", time, rising(time, 1e-6, 0.2e-6))
    write_run(tmp_path / "vcm_wake.dat", time, rising(time, 1e-6, 0.2e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError):
        wake.main()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "wake_hold.dat").unlink()
    with pytest.raises(measure.MeasureError):
        wake.main()
