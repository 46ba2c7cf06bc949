import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import levels_async_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def frames(sleep_after_ns, period_ns=10000.0, step_ns=1.0):
    """sample falls at 2 us of each frame; wake falls a given time later, or never (None)."""
    count = len(sleep_after_ns)
    time = np.arange(0.0, count * period_ns + step_ns, step_ns)
    phase = np.mod(time, period_ns)
    sample = np.where(phase < 2000.0, VDD, 0.0)
    wake = np.full_like(time, VDD)
    for index, after in enumerate(sleep_after_ns):
        if after is None:
            continue
        start = index * period_ns + 2000.0
        wake[(time > start + after) & (time < (index + 1) * period_ns)] = 0.0
    return time * 1e-9, sample, wake


def test_known_windows():
    time, sample, wake = frames([1200.0, 2500.0])
    windows = levels_async_post.decision_windows(time, sample, wake, VDD)
    assert len(windows) == 2
    assert windows[0] == pytest.approx(1200.5, abs=1.0)
    assert windows[1] == pytest.approx(2500.5, abs=1.0)


@pytest.mark.parametrize("order", [[900.0, 3100.0], [3100.0, 900.0]])
def test_worst_in_both_orders(order):
    time, sample, wake = frames(order)
    windows = levels_async_post.decision_windows(time, sample, wake, VDD)
    assert levels_async_post.worst_window(windows) == pytest.approx(3100.5, abs=1.0)


def test_missing_sleep_counts_as_whole_frame():
    time, sample, wake = frames([800.0, None, 700.0])
    windows = levels_async_post.decision_windows(time, sample, wake, VDD)
    assert windows[1] is None
    assert levels_async_post.worst_window(windows) == 10000.0


def test_swapped_signals_are_not_read_as_windows():
    time, sample, wake = frames([1200.0, 1300.0])
    windows = levels_async_post.decision_windows(time, wake, sample, VDD)
    assert all(window is None or window > 5000.0 for window in windows)


def test_sample_that_never_falls_fails():
    time = np.linspace(0.0, 1e-5, 100)
    with pytest.raises(measure.MeasureError):
        levels_async_post.decision_windows(time, np.full(100, VDD), np.full(100, VDD), VDD)


def test_empty_list_fails():
    with pytest.raises(measure.MeasureError):
        levels_async_post.worst_window([])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "window.dat"
    path.write_text("0 1.2 0 1.2\nfast slow\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, columns=2)



def write_wrdata(path, time, vectors):
    """ngspice wrdata layout: a time column before every vector."""
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def write_record(folder, codes, sleep_after_ns, log="Total analysis time (seconds) = 12.5\n"):
    """A word per frame, valid from 13.6 to 14.4 us of frame k, and the window record."""
    time = np.arange(0.0, 10000.0 * len(codes) + 5000.0, 50.0)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(8)]
    for index, code in enumerate(codes):
        strobe = (time > 13600.0 + 10000.0 * index) & (time < 14400.0 + 10000.0 * index)
        valid[strobe] = VDD
        for bit in range(8):
            if code >> (7 - bit) & 1:
                bits[bit][strobe] = VDD
    write_wrdata(folder / "levels.dat", time * 1e-9, [valid] + bits)
    window_time, sample, wake = frames(sleep_after_ns)
    write_wrdata(folder / "window.dat", window_time, [sample, wake])
    (folder / "run.log").write_text(log)


def run_post(folder, levels):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    script = Path(__file__).resolve().parent.parent / "benches" / "levels_async_post.py"
    return subprocess.run([sys.executable, str(script), "--levels", levels], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_three_levels_read_with_their_codes(tmp_path):
    write_record(tmp_path, [1, 252, 127], [1500.0, 2700.0, 1900.0])
    result = run_post(tmp_path, "1,254,127")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code_at_254"] == 252
    assert found["code_error_lsb"] == 2
    assert found["decision_window_ns"] == pytest.approx(2700.5, abs=1.0)


def test_fewer_sampling_phases_than_words_fail(tmp_path):
    write_record(tmp_path, [1, 254, 127], [1500.0])
    result = run_post(tmp_path, "1,254,127")
    assert result.returncode != 0


def test_missing_window_record_fails(tmp_path):
    write_record(tmp_path, [1, 254, 127], [1500.0, 1600.0, 1700.0])
    (tmp_path / "window.dat").unlink()
    result = run_post(tmp_path, "1,254,127")
    assert result.returncode != 0
