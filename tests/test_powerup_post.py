import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import powerup_post  # noqa: E402

VDD = 1.2


# FIRST WORD
def write_word(path, code, valid=True):
    """wrdata columns of valid and data7 .. data0, with the first word on the bus from 13.5 us."""
    time = np.arange(0, 14.5e-6 + 1e-9, 0.5e-6)
    columns = [time]
    on_bus = time >= 13.5e-6
    columns.append(np.where(on_bus, VDD if valid else 0.0, 0.0))
    for bit in range(8):
        high = code >> (7 - bit) & 1
        columns.append(np.where(on_bus & bool(high), VDD, 0.0))
    rows = []
    for index in range(len(time)):
        rows.append(" ".join(f"{time[index]:.9e} {column[index]:.9e}" for column in columns[1:]))
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys, code, level):
    write_word(tmp_path / "powerup.dat", code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", str(level))
    powerup_post.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_ideal_codes_at_centres_and_full_scale():
    assert powerup_post.ideal_code(0.501953) == 128
    assert powerup_post.ideal_code(0.064453) == 16
    assert powerup_post.ideal_code(0.0) == 0
    assert powerup_post.ideal_code(1.0) == 255


def test_known_words(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys, 128, 0.501953)
    assert printed["first_code"] == 128
    assert printed["code_error_lsb"] == 0
    assert run(tmp_path, monkeypatch, capsys, 253, 1.0)["code_error_lsb"] == 2
    assert run(tmp_path, monkeypatch, capsys, 18, 0.064453)["code_error_lsb"] == 2
    assert run(tmp_path, monkeypatch, capsys, 14, 0.064453)["code_error_lsb"] == 2


def test_a_word_off_by_a_factor_of_two_reads_its_error(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, 64, 0.501953)["code_error_lsb"] == 64
    assert run(tmp_path, monkeypatch, capsys, 32, 0.064453)["code_error_lsb"] == 16


def test_bits_are_read_msb_first(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, 0b00000001, 0.501953)["first_code"] == 1
    assert run(tmp_path, monkeypatch, capsys, 0b10000000, 0.501953)["first_code"] == 128


# FAILURES
def test_no_strobe_reads_the_whole_range(tmp_path, monkeypatch, capsys):
    write_word(tmp_path / "powerup.dat", 128, valid=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", "0.501953")
    powerup_post.main()
    out = capsys.readouterr().out
    assert "code_error_lsb = 256" in out
    assert "first_code" not in out


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", "0.501953")
    with pytest.raises(measure.MeasureError):
        powerup_post.main()
    write_word(tmp_path / "powerup.dat", 128)
    monkeypatch.delenv("SIGNOFF_VIN_LEVEL")
    with pytest.raises(measure.MeasureError):
        powerup_post.main()
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", "mid")
    with pytest.raises(measure.MeasureError):
        powerup_post.main()
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", "1.5")
    with pytest.raises(measure.MeasureError):
        powerup_post.main()


def test_a_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "powerup.dat").write_text("0 0 0 0\n5e-7 x 5e-7 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VIN_LEVEL", "0.501953")
    with pytest.raises(measure.MeasureError):
        powerup_post.main()
