"""Known answers of the distortion bench's measurement"""

import numpy as np
import pytest

from diosar import distortion
from diosar.distortion import Record
from diosar.waveforms import BenchDataError, read_table

TONE = 3e6
RECORD = Record("wide", TONE, 1 / TONE, 2)


def synthetic(hd2_db=70.0, hd3_db=57.2, amplitude=0.4456, sign=1.0, tone=TONE, stop=None):
    """Both outputs of a filter with known harmonics, on an uneven time grid like the simulator's."""
    stop = stop or 3 / tone
    steps = np.random.default_rng(5).uniform(0.2e-9, 0.5e-9, int(2 * stop / 0.2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop * 1.001]
    phase = 2 * np.pi * tone * time
    second = amplitude * 10 ** (-hd2_db / 20)
    third = amplitude * 10 ** (-hd3_db / 20)
    differential = sign * (amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.4))
    common = 0.5 + second / 2 * np.cos(2 * phase)
    table = {"time": time, "outp": common + differential / 2, "outn": common - differential / 2}
    table["topp"], table["topn"] = table["outp"], table["outn"]
    table["vgp"] = 0.35 - 0.01 * np.sin(phase)
    table["vgn"] = 0.35 + 0.01 * np.sin(phase)
    for bank in distortion.BANKS:
        table[f"{bank}p"] = 0.3 + 0.1 * np.sin(phase)
        table[f"{bank}n"] = 0.3 - 0.1 * np.sin(phase)
    for device in distortion.DEVICES:
        table[f"sat_{device}p"] = np.full_like(time, 0.2)
        table[f"sat_{device}n"] = np.full_like(time, 0.2)
    return table


def test_known_hd3_and_level():
    result = distortion.evaluate(synthetic(), RECORD, 1.2)
    assert result.hd3 == pytest.approx(57.2, abs=0.1)
    assert result.thd == pytest.approx(57.2, abs=0.1)
    assert result.level_dbfs == pytest.approx(-1.0, abs=0.02)


def test_even_harmonic_of_one_side_cancels():
    assert distortion.evaluate(synthetic(hd2_db=30.0), RECORD, 1.2).hd2 > 80


def test_twice_the_harmonic_is_six_db_closer():
    once = distortion.evaluate(synthetic(hd3_db=60.0), RECORD, 1.2).hd3
    twice = distortion.evaluate(synthetic(hd3_db=60.0 - 20 * np.log10(2)), RECORD, 1.2).hd3
    assert once - twice == pytest.approx(6.02, abs=0.1)


def test_sign_of_the_output_does_not_matter():
    table = synthetic(sign=-1.0)
    assert distortion.evaluate(table, RECORD, 1.2).hd3 == pytest.approx(57.2, abs=0.1)


def test_level_scales_with_the_supply():
    result = distortion.evaluate(synthetic(amplitude=0.4456 * 1.08 / 1.2), RECORD, 1.08)
    assert result.level_dbfs == pytest.approx(-1.0, abs=0.02)


def test_tone_far_from_its_level_fails():
    with pytest.raises(BenchDataError):
        distortion.evaluate(synthetic(amplitude=0.22), RECORD, 1.2)
    with pytest.raises(BenchDataError):
        distortion.evaluate(synthetic(amplitude=0.4456), RECORD, 1.08 / 2)


def test_bank_range_takes_both_sides_in_either_order():
    table = synthetic()
    table["bank3p"] = table["bank3p"] - 0.5
    low, high = distortion.evaluate(table, RECORD, 1.2).banks["bank3"]
    assert low == pytest.approx(-0.3, abs=0.005)
    assert high == pytest.approx(0.4, abs=0.005)
    table = synthetic()
    table["bank3n"] = table["bank3n"] - 0.5
    assert distortion.evaluate(table, RECORD, 1.2).banks["bank3"][0] == pytest.approx(-0.3, abs=0.005)


def test_virtual_ground_range_takes_both_sides():
    table = synthetic()
    table["vgn"] = table["vgn"] + 0.02
    low, high = distortion.evaluate(table, RECORD, 1.2).virtual_ground
    assert low == pytest.approx(0.34, abs=0.002)
    assert high == pytest.approx(0.38, abs=0.002)


def test_margins_are_taken_at_the_right_peak_and_side():
    table = synthetic()
    phase = 2 * np.pi * TONE * table["time"]
    table["sat_m3p"] = 0.2 - 0.15 * np.sin(phase)
    table["sat_msn"] = 0.2 - 0.12 * np.sin(phase)
    table["sat_msp"] = 0.2 + 0.05 * np.sin(phase)
    margins = distortion.evaluate(table, RECORD, 1.2).margins
    assert margins[("m3", "pos")] == pytest.approx(0.05, abs=0.005)
    assert margins[("m3", "neg")] == pytest.approx(0.2, abs=0.005)
    assert margins[("ms", "pos")] == pytest.approx(0.08, abs=0.005)
    assert margins[("ms", "neg")] == pytest.approx(0.15, abs=0.005)


def test_short_transient_fails():
    with pytest.raises(BenchDataError):
        distortion.evaluate(synthetic(stop=2 / TONE), RECORD, 1.2)


def test_silent_output_fails():
    table = synthetic(amplitude=0.0)
    with pytest.raises(BenchDataError, match="no tone"):
        distortion.evaluate(table, RECORD, 1.2)


def test_records_file(tmp_path):
    path = tmp_path / "distortion.txt"
    path.write_text("mode tone_hz start_s periods\nwide 3e6 3.3e-7 2\nlownoise 8e5 1.25e-6 2\n")
    records = distortion.read_records(path)
    assert records["lownoise"].tone == 8e5
    assert records["wide"].periods == 2


@pytest.mark.parametrize(
    "text",
    [
        "",
        "mode tone_hz start_s periods\nwide 3e6 3.3e-7 2\n",
        "mode tone_hz start_s periods\nwide 3e6 3.3e-7 2\nlownoise 8e5 1.25e-6 2.5\n",
        "mode tone_hz start_s periods\nwide 3e6 3.3e-7 2\nlownoise 8e5 oops 2\n",
        "tone mode\nwide 3e6 3.3e-7 2\nlownoise 8e5 1.25e-6 2\n",
    ],
)
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "distortion.txt"
    path.write_text(text)
    with pytest.raises(BenchDataError):
        distortion.read_records(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "distortion_wide.txt"
    path.write_text("time outp\n0 0.5\n1e-9 0.5\n2e-9 0.5\n")
    with pytest.raises(BenchDataError):
        read_table(path, distortion.needed())


def test_main_fails_without_files(tmp_path, capsys):
    assert distortion.main(["--folder", str(tmp_path)]) == 1
