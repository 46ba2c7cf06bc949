import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import stuck_decision_post  # noqa: E402

VDD = 1.2
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "stuck_decision_post.py"


# WATCHDOG WORD
@pytest.mark.parametrize("level, bit, word", [
    (138, 4, 144),              # 1000_1010 stuck at bit 4: 1001_0000
    (138, 7, 128),
    (138, 0, 139),
    (0, 0, 1),
    (255, 3, 248),
    (75, 5, 96),                # 0100_1011 stuck at bit 5: 0110_0000
])
def test_watchdog_word(level, bit, word):
    assert stuck_decision_post.watchdog_word(level, bit) == word


@pytest.mark.parametrize("level, bit", [(138, 8), (138, -1), (256, 4), (-1, 4)])
def test_watchdog_word_out_of_range_fails(level, bit):
    with pytest.raises(measure.MeasureError):
        stuck_decision_post.watchdog_word(level, bit)


# EDGES
def pulses(rises_ns, width_ns=5.0, end_ns=30000.0, step_ns=1.0):
    time = np.arange(0.0, end_ns, step_ns)
    signal = np.zeros_like(time)
    for rise in rises_ns:
        signal[(time > rise) & (time < rise + width_ns)] = VDD
    return time * 1e-9, signal


def test_rises_counted_inside_the_window_only():
    time, signal = pulses([5000.0, 15600.0, 15900.0, 16200.0, 25600.0])
    assert stuck_decision_post.count_rises(time, signal, 0.5 * VDD, 14e-6, 24e-6) == 3


def test_a_level_held_high_is_one_rise():
    time, signal = pulses([16000.0], width_ns=7000.0)
    assert stuck_decision_post.count_rises(time, signal, 0.5 * VDD, 14e-6, 24e-6) == 1
    assert stuck_decision_post.count_rises(time, VDD - signal, 0.5 * VDD, 14e-6, 24e-6) == 1


@pytest.mark.parametrize("rises_ns, delay_ns", [
    ((13503.0, 23504.0, 33503.0), 4.0),
    ((13503.0, 24504.0, 33503.0), 1004.0),
    ((13503.0, 22504.0, 33503.0), -996.0),
])
def test_valid_delay_from_the_nearest_rise(rises_ns, delay_ns):
    time, valid = pulses(rises_ns, width_ns=1000.0, end_ns=35000.0)
    delay = stuck_decision_post.valid_delay(time, valid, 0.5 * VDD, 23.5e-6)
    assert delay == pytest.approx(delay_ns, abs=1.5)


def test_no_valid_near_the_edge_is_none():
    time, valid = pulses((13503.0, 33503.0), width_ns=1000.0, end_ns=35000.0)
    assert stuck_decision_post.valid_delay(time, valid, 0.5 * VDD, 23.5e-6) is None


# WHOLE SCRIPT
def write_wrdata(path, time, vectors):
    """ngspice wrdata layout: a time column before every vector."""
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def write_record(folder, codes, done_rises_ns=(15700.0, 15950.0, 16200.0), valid_rises_ns=(13503.0, 23503.0, 33503.0),
                 comparator_rises_ns=(15700.0, 15950.0, 16200.0, 16450.0),
                 log="Total analysis time (seconds) = 98.5\n"):
    """A word per frame, valid from 13.6 to 14.4 us of frame k (None: no strobe), and done."""
    time = np.arange(0.0, 10000.0 * len(codes) + 5000.0, 50.0)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(8)]
    for index, code in enumerate(codes):
        if code is None:
            continue
        strobe = (time > 13600.0 + 10000.0 * index) & (time < 14400.0 + 10000.0 * index)
        valid[strobe] = VDD
        for bit in range(8):
            if code >> (7 - bit) & 1:
                bits[bit][strobe] = VDD
    write_wrdata(folder / "levels.dat", time * 1e-9, [valid] + bits)
    handshake_time, done = pulses(done_rises_ns, end_ns=35000.0)
    _, comparator = pulses(comparator_rises_ns, end_ns=35000.0)
    _, valid = pulses(valid_rises_ns, width_ns=1000.0, end_ns=35000.0)
    write_wrdata(folder / "handshake.dat", handshake_time, [done, comparator, valid])
    (folder / "run.log").write_text(log)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line and not line.startswith("note"))}


def test_watchdog_word_and_normal_neighbours_pass(tmp_path):
    write_record(tmp_path, [220, 144, 75])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["stuck_word_expected"] == 144
    assert found["stuck_word_error_lsb"] == 0
    assert found["next_code_error_lsb"] == 0
    assert found["first_code_error_lsb"] == 0
    assert found["missing_words"] == 0
    assert found["decisions_before_stuck"] == 3
    assert found["comparator_decisions"] == 4
    assert found["stuck_valid_delay_ns"] == pytest.approx(3.0, abs=1.5)
    assert found["cpu_s"] == 98.5


def test_valid_a_clock_early_is_seen(tmp_path):
    write_record(tmp_path, [220, 144, 75], valid_rises_ns=(13503.0, 22503.0, 33503.0))
    found = figures(run_post(tmp_path).stdout)
    assert found["stuck_valid_delay_ns"] == pytest.approx(-997.0, abs=1.5)


def test_a_normal_conversion_of_the_stuck_level_is_an_error(tmp_path):
    write_record(tmp_path, [220, 138, 75])
    found = figures(run_post(tmp_path).stdout)
    assert found["stuck_word_error_lsb"] == 6


def test_watchdog_and_next_word_in_the_wrong_slots(tmp_path):
    write_record(tmp_path, [220, 75, 144])
    found = figures(run_post(tmp_path).stdout)
    assert found["stuck_word_error_lsb"] == 69
    assert found["next_code_error_lsb"] == 69


@pytest.mark.parametrize("codes, stuck_error, next_error", [([220, 146, 73], 2, 2), ([220, 142, 77], 2, 2)])
def test_errors_of_either_sign(tmp_path, codes, stuck_error, next_error):
    write_record(tmp_path, codes)
    found = figures(run_post(tmp_path).stdout)
    assert found["stuck_word_error_lsb"] == stuck_error
    assert found["next_code_error_lsb"] == next_error


def test_word_without_valid_counts_as_missing(tmp_path):
    write_record(tmp_path, [220, None, 75])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["missing_words"] == 1
    assert found["stuck_word_error_lsb"] == 256
    assert "stuck_code" not in found


@pytest.mark.parametrize("name", ["levels.dat", "handshake.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_record(tmp_path, [220, 144, 75])
    (tmp_path / name).unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, [220, 144, 75])
    (tmp_path / "handshake.dat").write_text("0 0 0 0\nlow high\n")
    assert run_post(tmp_path).returncode != 0


def test_record_that_ends_before_the_last_word_fails(tmp_path):
    write_record(tmp_path, [220, 144])
    assert run_post(tmp_path).returncode != 0


def test_log_without_analysis_time_fails(tmp_path):
    write_record(tmp_path, [220, 144, 75], log="no time here\n")
    assert run_post(tmp_path).returncode != 0
