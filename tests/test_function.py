"""Known answers of the function bench's measurement"""

import numpy as np
import pytest

from diosar import function
from diosar.waveforms import BenchDataError, read_table
from synthetic import converter, write


def judge(table, **counts):
    return function.evaluate(table, 1.2, **counts)


def test_ideal_channel_has_no_wrong_code():
    result = judge(converter())
    assert result.wrong == 0
    assert result.missing == 0
    assert len(result.conversions) == 16
    assert result.lsb == pytest.approx(1.0 / 256, rel=1e-3)


def test_lsb_follows_the_dac():
    result = judge(converter(lsb=2.0 / 256, signal=lambda t: 0.6 * np.sin(2 * np.pi * 3e6 * t)))
    assert result.lsb == pytest.approx(2.0 / 256, rel=1e-3)
    assert result.wrong == 0


def test_flipped_bit_is_wrong():
    assert judge(converter(flip_bit=1)).wrong > 0


def test_least_bit_flip_is_within_one_lsb():
    assert judge(converter(flip_bit=0)).wrong == 0


def test_stale_sample_is_wrong():
    result = judge(converter(stale=30e-9))
    assert result.wrong > 0
    assert result.held_error > 1


def test_constant_aperture_delay_is_accepted():
    result = judge(converter(stale=-0.4e-9))
    assert result.wrong == 0
    assert result.aperture == pytest.approx(0.4e-9, abs=0.05e-9)


def test_missing_valid_is_counted():
    table = converter()
    table["valid"][:] = 0
    result = judge(table)
    assert result.missing == 16
    assert result.wrong == 16


def test_short_run_counts_absent_frames():
    result = judge(converter(frames=((10, 8), (40, 3))))
    assert result.missing == 5
    assert result.wrong == 5


def test_modes_are_told_apart():
    result = judge(converter(frames=((10, 3), (40, 8))), wide=8, lownoise=8)
    assert result.missing == 5


def test_file_round_trip(tmp_path):
    path = tmp_path / "function.txt"
    write(converter(), path)
    assert function.main(["--file", str(path)]) == 0


def test_missing_file_fails(tmp_path):
    assert function.main(["--file", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(BenchDataError):
        read_table(path, ["time", "clk"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "function.txt"
    table = converter()
    del table["topn"]
    write(table, path)
    assert function.main(["--file", str(path)]) == 1
