"""Known answers of the model and of its parameter measurements"""

from pathlib import Path

import numpy as np
import pytest

from diosar import blocks, dc, model
from diosar.waveforms import BenchDataError

CASES = Path(__file__).parent / "cases" / "model"
IDEAL = CASES / "ideal.txt"
LSB = 1.2 / 310


def edited(tmp_path, changes):
    """The ideal parameter file with some values changed."""
    values = model.read_parameters(IDEAL)
    values.update(changes)
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, values, "test")
    return path


# Filter fit

def test_fit_recovers_the_poles():
    frequency = np.logspace(5, np.log10(3e8), 71)
    response = -blocks.biquad(frequency, 43e3, 10.5e6, 0.72, 14e6)
    fit = blocks.fit_filter(frequency, response)
    print(f"fit {fit}")
    assert fit["gain"] == pytest.approx(43e3, rel=1e-3)
    assert fit["f0"] == pytest.approx(10.5e6, rel=1e-2)
    assert fit["q"] == pytest.approx(0.72, rel=1e-2)
    assert fit["pole"] == pytest.approx(14e6, rel=2e-2)
    assert fit["fit_error_db"] < 0.01


def test_corner_of_a_first_order_lowpass():
    frequency = np.logspace(4, 8, 81)
    response = 1 / (1 + 1j * frequency / 1e6)
    assert blocks.corner_frequency(frequency, response) == pytest.approx(1e6, rel=1e-2)


def test_fit_refuses_a_flat_response():
    frequency = np.logspace(5, 8, 40)
    with pytest.raises(BenchDataError):
        blocks.fit_filter(frequency, np.ones(40, complex))


# Curvature from the third harmonic

@pytest.mark.parametrize("k3", [0.05, 0.4])
def test_curvature_of_a_known_cubic(k3):
    tone, start, periods = 1e6, 2e-6, 1
    time = np.linspace(0, 3e-6, 3001)
    side = 0.2 * np.sin(2 * np.pi * tone * time)
    output = 2 * (side - k3 * side**3)
    fundamental, third = blocks.third_harmonic(time, output, tone, start, periods)
    estimate = blocks.curvature(fundamental, third)
    print(f"k3 {k3} estimated {estimate:.5f}")
    assert estimate == pytest.approx(k3, rel=0.02)


def test_record_too_short_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchDataError):
        blocks.third_harmonic(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 0.5e-6, 1)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    values = model.read_parameters(IDEAL)
    path = tmp_path / "copy.txt"
    model.write_parameters(path, values, "first line\nsecond line")
    assert path.read_text().startswith("# first line\n# second line\n")
    assert model.read_parameters(path) == pytest.approx(values)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("vos_low_v")))
    with pytest.raises(BenchDataError, match="vos_low_v"):
        model.read_parameters(path)


def test_garbled_parameter_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(IDEAL.read_text().replace("q_wide 0.7071", "q_wide zero"))
    with pytest.raises(BenchDataError):
        model.read_parameters(path)


def test_duplicate_parameter_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(IDEAL.read_text() + "cm_v 0.4\n")
    with pytest.raises(BenchDataError):
        model.read_parameters(path)


# The model in Icarus

def test_dc_codes_of_the_ideal_channel(tmp_path):
    steps = np.array([-100, -37, -1, 0, 5, 90])
    currents = (steps + 0.5) * LSB / 43.5e3
    codes, held = model.convert(IDEAL, levels_a=currents, folder=tmp_path)
    print(f"codes {codes}")
    assert list(codes) == list(128 + steps)
    assert held == pytest.approx((steps + 0.5) * LSB, rel=1e-6)


def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(BenchDataError):
        model.convert(tmp_path / "none.txt", levels_a=[0.0], folder=tmp_path)


def test_model_refuses_a_file_short_of_a_parameter(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("tdec_low_s")))
    with pytest.raises(BenchDataError):
        model.convert(path, levels_a=[0.0], folder=tmp_path)


def test_offset_moves_the_code_by_its_size(tmp_path):
    path = edited(tmp_path, {"vos_v": 10 * LSB, "vos_low_v": 10 * LSB})
    codes, _ = model.convert(path, levels_a=[0.5 * LSB / 43.5e3], folder=tmp_path)
    assert codes[0] == 128 - 10


def test_heavier_p_group_lowers_the_upper_half(tmp_path):
    path = edited(tmp_path, {"weight_p6_v": 66 * LSB})
    codes, _ = model.convert(path, levels_a=[65.5 * LSB / 43.5e3, -65.5 * LSB / 43.5e3], folder=tmp_path)
    print(f"codes {codes}")
    assert codes[0] == 128 + 63
    assert codes[1] == 128 - 66


def test_late_decisions_are_lost(tmp_path):
    path = edited(tmp_path, {"tdec_s": 2.5e-9, "tdec_low_s": 2.5e-9, "tdec_strong_s": 2.2e-9})
    codes, _ = model.convert(path, levels_a=[40.5 * LSB / 43.5e3], folder=tmp_path)
    assert codes[0] == 0


def tone_amplitude(held, frequency, rate):
    """Amplitude of a tone of known frequency in the held voltages, by least squares."""
    phase = 2 * np.pi * frequency / rate * np.arange(len(held))
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution = np.linalg.lstsq(basis, held, rcond=None)[0]
    return np.hypot(solution[0], solution[1])


def test_track_memory_filters_the_samples(tmp_path):
    rate, frequency, memory = 25e6, 25e6 * 123 / 1024, 0.5
    path = edited(tmp_path, {"track_memory_wide": memory})
    _, held = model.convert(path, "wide", frequency, 8e-6, conversions=128, folder=tmp_path)
    _, held_ideal = model.convert(IDEAL, "wide", frequency, 8e-6, conversions=128, folder=tmp_path)
    ratio = tone_amplitude(held, frequency, rate) / tone_amplitude(held_ideal, frequency, rate)
    expected = (1 - memory) / abs(1 - memory * np.exp(-2j * np.pi * frequency / rate))
    print(f"amplitude ratio {ratio:.4f}, expected {expected:.4f}")
    assert ratio == pytest.approx(expected, rel=0.01)


def test_ideal_tone_reaches_quantisation_limit(tmp_path):
    ratio, level, _, codes = model.sndr_of(IDEAL, "wide", folder=tmp_path)
    print(f"ideal sndr {ratio:.2f} dB at {level:.2f} dBFS")
    assert level == pytest.approx(-1.0, abs=0.1)
    assert 48.0 < ratio < 50.5
    assert codes.min() > 0 and codes.max() < 255


def test_noise_lowers_the_sndr(tmp_path):
    path = edited(tmp_path, {"noise_v": 2 * LSB})
    ratio, _, _, _ = model.sndr_of(path, "wide", folder=tmp_path)
    quiet, _, _, _ = model.sndr_of(path, "wide", noise=False, folder=tmp_path)
    print(f"sndr {ratio:.2f} dB with noise, {quiet:.2f} dB without")
    assert ratio < quiet - 6
    assert quiet > 48.0


def test_curvature_sets_the_third_harmonic(tmp_path):
    amplitude = 0.223
    k3 = blocks.curvature(2 * amplitude, 2 * amplitude * 10 ** (-40 / 20))
    path = edited(tmp_path, {"k3_wide_per_v2": k3})
    ratio, _, _, _ = model.sndr_of(path, "wide", noise=False, folder=tmp_path)
    print(f"sndr {ratio:.2f} dB with HD3 of -40 dBc")
    assert 38.0 < ratio < 41.0


# Codes of the dc bench

def test_levels_match_the_dc_bench():
    levels = dc.fractions()
    assert len(levels) == 12
    assert levels[0] == pytest.approx(-0.8) and levels[-1] == pytest.approx(0.8)


def write_codes(path, edges, codes):
    time = np.arange(0, 100e-9, 0.1e-9)
    code = np.zeros_like(time)
    flag = np.zeros_like(time)
    for edge, value in zip(edges, codes):
        code[time >= edge] = value
        flag[(time >= edge) & (time < edge + 4e-9)] = 1
    rows = "\n".join(f"{t:.6e} {c:.1f} {f:.1f}" for t, c, f in zip(time, code, flag))
    path.write_text("time code flag\n" + rows + "\n")


def test_codes_are_read_after_each_valid_edge(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, [38.6e-9, 78.6e-9], [17, 201])
    assert list(dc.read_codes(path, 2)) == [17, 201]
    with pytest.raises(BenchDataError):
        dc.read_codes(path, 3)


# Block run logs

def test_figures_are_read_from_a_log():
    text = "boost_p = 1.05\nmemory = 1.9e-01\nnoise_cmp_v = 0.00036\n"
    assert blocks.figures(text, ["memory", "noise_cmp_v"]) == {"memory": 0.19, "noise_cmp_v": 0.00036}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(BenchDataError, match="tdec_s"):
        blocks.figures("vos_v = 0.001\n", ["vos_v", "tdec_s"])
    with pytest.raises(BenchDataError, match="vos_v"):
        blocks.figures("vos_v = nan\n", ["vos_v"])


def test_records_without_a_mode_fail(tmp_path):
    path = tmp_path / "filter_records.txt"
    path.write_text("mode tone_hz start_s periods\nwide 3e6 3.3e-7 1\n")
    with pytest.raises(BenchDataError, match="lownoise"):
        blocks.read_records(path)
