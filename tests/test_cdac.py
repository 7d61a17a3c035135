"""Known answers of the cdac bench's measurement"""

import numpy as np
import pytest

from diosar import cdac
from diosar.waveforms import BenchDataError

CODES = np.arange(1, 256)


def ideal_steps(unit=0.004):
    return {(side, group): unit * 2**group for side in "pn" for group in range(7)}


def step_inl(size):
    """INL of a transfer whose upper half is shifted by size LSB, fitted independently."""
    levels = CODES - 128.0 + size * (CODES > 128)
    slope, offset = np.polyfit(CODES, levels, 1)
    return np.max(np.abs(levels - offset - slope * CODES)) / slope


def write(path, steps, header="side group step_v"):
    lines = [header] + [f"{side} {group} {step}" for (side, group), step in steps.items()]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_weights_are_binary_and_linear():
    weight = cdac.weights(ideal_steps())
    assert weight["p", 6] == pytest.approx(64)
    assert weight["n", 0] == pytest.approx(1)
    assert cdac.linearity(weight) == pytest.approx(0, abs=1e-9)


def test_ideal_transitions_are_one_lsb_apart():
    levels = cdac.transitions(cdac.weights(ideal_steps()))
    assert np.allclose(levels, CODES - 128)


def test_common_scale_does_not_matter():
    assert cdac.weights(ideal_steps(0.01)) == pytest.approx(cdac.weights(ideal_steps(0.002)))


def test_heavy_msb_on_either_side_gives_the_step_inl():
    for side in "pn":
        steps = ideal_steps()
        steps[side, 6] *= 66 / 64
        expected = step_inl(2 * 127 / 128)
        assert cdac.linearity(cdac.weights(steps)) == pytest.approx(expected, rel=0.02)
        assert expected > 0.9


def test_side_gain_mismatch_shows_at_the_major_transition():
    steps = ideal_steps()
    for group in range(7):
        steps["p", group] *= 1.02
    # P at +1% and N at -1% of the mean put the code-128 transition 1.28 LSB low, and the
    # fitted line follows the mean shift of about 0.04 LSB
    assert cdac.linearity(cdac.weights(steps)) == pytest.approx(1.24, abs=0.03)


def test_errors_in_either_order_give_the_same_answer():
    first, second = ideal_steps(), ideal_steps()
    first["p", 5] *= 1.03
    first["n", 2] *= 0.9
    second["n", 2] *= 0.9
    second["p", 5] *= 1.03
    assert cdac.linearity(cdac.weights(first)) == pytest.approx(cdac.linearity(cdac.weights(second)))


def test_file_round_trip(tmp_path):
    path = tmp_path / "cdac.txt"
    write(path, ideal_steps())
    assert cdac.main(["--file", str(path)]) == 0


def test_missing_group_fails(tmp_path):
    steps = ideal_steps()
    del steps["n", 3]
    path = tmp_path / "cdac.txt"
    write(path, steps)
    with pytest.raises(BenchDataError):
        cdac.weights(cdac.read_steps(path))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "cdac.txt"
    write(path, ideal_steps())
    path.write_text(path.read_text().replace("p 6", "p six"))
    with pytest.raises(BenchDataError):
        cdac.read_steps(path)


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(BenchDataError):
        cdac.read_steps(tmp_path / "none.txt")
    path = tmp_path / "cdac.txt"
    write(path, ideal_steps(), header="group side step")
    with pytest.raises(BenchDataError):
        cdac.read_steps(path)
    assert cdac.main(["--file", str(tmp_path / "none.txt")]) == 1


def test_negative_step_fails():
    steps = ideal_steps()
    steps["p", 1] = -steps["p", 1]
    with pytest.raises(BenchDataError):
        cdac.weights(steps)
