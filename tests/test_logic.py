"""Known answers of the logic bench's checks"""

import math

import pytest

from diosar import logic
from diosar.logic import LogicBenchError, Record

LSB = 1.0 / 256
HELD = (0.1234, -0.3011, 0.4987, -0.0021, 0.2503, -0.4990)


def ideal(offset_high=0.0, offset_low=0.0, decision=1.0):
    weights = [LSB * 2**group for group in range(7)]
    return logic.Converter(weights, list(weights), 0.504, offset_high, 0.504, offset_low, 0.252,
                           decision, decision, 0.5, LSB / 2, 0.1)


def ideal_code(held):
    return min(255, max(0, math.floor(held / LSB) + 128))


def run(lengths, mode_from=None, reset_clocks=2, codes=None, voltages=HELD):
    """Records of reset and then frames of the given lengths, the first a priming frame."""
    records = [Record(int(edge == 0), 0, 0, 0, 0, 0, 0.0) for edge in range(reset_clocks)]
    edge, data = 0, 0
    for index, length in enumerate(lengths):
        held = voltages[index % len(voltages)]
        for step in range(1, length + 1):
            edge += 1
            valid = int(step == length and index > 0)
            if valid:
                data = codes[index] if codes else ideal_code(held)
            mode = int(mode_from is not None and edge >= mode_from)
            records.append(Record(0, 1, mode, int(length - 8 <= step < length), valid, data, held))
    return records


def test_ideal_wide_frames_pass():
    result = logic.evaluate(run([10, 10, 10, 10]), ideal())
    assert result.failures == 0
    assert result.checked == {0: 3, 1: 0}


def test_mode_takes_two_flip_flops():
    # Mode seen at edge 18 governs the frame that starts at edge 20
    assert logic.evaluate(run([10, 10, 40, 40], mode_from=18), ideal()).failures == 0
    assert logic.evaluate(run([10, 10, 10, 40, 40], mode_from=19), ideal()).failures == 0
    late = logic.evaluate(run([10, 10, 40, 40], mode_from=19), ideal())
    assert late.failures > 0


def test_lownoise_frames_are_counted_apart():
    result = logic.evaluate(run([10, 40, 40, 40], mode_from=1), ideal())
    assert result.failures == 0
    assert result.checked == {0: 0, 1: 3}
    assert result.mode_changes == 1


def test_wrong_code_fails():
    codes = [0] + [ideal_code(held) for held in HELD[1:4]]
    codes[2] += 1
    result = logic.evaluate(run([10, 10, 10, 10], codes=codes), ideal())
    assert result.wrong_codes == 1
    assert result.failures == 1


def test_missing_valid_fails():
    records = run([10, 10, 10])
    records[-1].valid = 0
    result = logic.evaluate(records, ideal())
    assert result.missing_valid == 1
    assert result.failures == 1


def test_valid_of_priming_frame_is_extra():
    records = run([10, 10])
    records[2 + 9].valid = 1
    result = logic.evaluate(records, ideal())
    assert result.extra_valid == 1
    assert result.failures == 1


def test_late_valid_is_missing_and_extra():
    records = run([10, 10, 10])
    records[2 + 19].valid, records[2 + 20].valid = 0, 1
    result = logic.evaluate(records, ideal())
    assert (result.missing_valid, result.extra_valid, result.failures) == (1, 1, 2)


def test_early_hold_fails():
    records = run([10, 10, 10])
    records[2 + 10].hold = 1
    result = logic.evaluate(records, ideal())
    assert result.wrong_hold == 1
    assert result.failures == 1


def test_unknown_data_fails():
    records = run([10, 10, 10])
    records[-1].data = logic.UNKNOWN
    assert logic.evaluate(records, ideal()).wrong_codes == 1


def test_unheld_voltage_fails():
    records = run([10, 10, 10])
    records[-2].held = float("nan")
    assert logic.evaluate(records, ideal()).wrong_codes == 1


def test_reset_abandons_frame_and_primes_again():
    first = run([10, 10, 10])[:-5]
    second = run([10, 10])
    result = logic.evaluate(first + second, ideal())
    assert result.failures == 0
    assert result.checked[0] == 2
    assert result.resets == 2

    # A valid in the first frame after the reset is extra
    second[2 + 9].valid = 1
    assert logic.evaluate(first + second, ideal()).extra_valid == 1


def test_valid_during_reset_fails():
    records = run([10, 10])
    records[1].valid = 1
    assert logic.evaluate(records, ideal()).failures == 1


def test_reference_codes_of_ideal_dac():
    converter = ideal()
    for held in (0.3, -0.3, 0.0011, -0.0011, 0.49, -0.49):
        assert converter.code(held) == ideal_code(held)
    assert converter.code(0.7) == 255
    assert converter.code(-0.7) == 0


def test_offset_moves_the_threshold():
    held = 3.5 * LSB
    assert ideal().code(held) == 131
    assert ideal(offset_high=1 * LSB, offset_low=1 * LSB).code(held) == 130
    assert ideal(offset_high=-1 * LSB, offset_low=-1 * LSB).code(held) == 132


def test_offset_follows_the_common_mode():
    # The last decisions are made near the low common mode, so only its offset moves them
    held = 3.5 * LSB
    assert ideal(offset_low=1 * LSB).code(held) == 130
    assert ideal(offset_high=1 * LSB).code(held) == 131


def test_unequal_weights_of_the_sides():
    converter = ideal()
    converter.weights_n[6] = 0.26
    assert converter.code(-0.005) == 127
    assert ideal().code(-0.005) == 126


def test_late_decision_lowers_the_n_side():
    # After the MSB the residue is 0.1 uV, so the next decision is too late and reads 0, and lowering
    # the N side leaves a residue that the later decisions resolve to the neighbouring code
    assert ideal().convert(0.25 + 1e-7) == (191, 1)
    assert ideal().convert(0.25 + 1e-3) == (192, 0)


def test_decision_on_the_rising_edge_is_lost():
    # Icarus rounds the comparator's delay to 1 ps, and one that lands on the edge is lost
    held = 64.5 * LSB
    assert ideal(decision=1.9994).convert(held) == (192, 0)
    code, lost = ideal(decision=1.9996).convert(held)
    assert lost > 0
    assert code < 192


def test_parameters_are_read(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# comment\noffset_high 0.002\n\nweight_p6 0.25  # MSB\n")
    assert logic.read_parameters(path) == {"offset_high": 0.002, "weight_p6": 0.25}


@pytest.mark.parametrize("text", ["offset_high\n", "offset_high 2 mV\n", "offset_high two\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(LogicBenchError):
        logic.read_parameters(path)


def test_missing_parameter_fails():
    with pytest.raises(LogicBenchError):
        logic.Converter.from_parameters({"offset_high": 0.0})


def test_records_are_read(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("1 0 0 0 0 0 0.000000000e+00\n0 1 1 1 x 255 -1.250000000e-01\n")
    records = logic.read_records(path)
    assert records[1] == Record(0, 1, 1, 1, logic.UNKNOWN, 255, -0.125)


@pytest.mark.parametrize("text", ["", "0 1 1 1 0 255\n", "0 1 1 1 0 2q5 0.0\n", "0 x 1 1 0 255 0.0\n"])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(LogicBenchError):
        logic.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(LogicBenchError):
        logic.read_records(tmp_path / "records.txt")


def test_reset_summary_is_read():
    text = "reset test with seed 5\nresets 3 during_decision 1 short_pulses 1 samples 40 unknown 2\nreset test done\n"
    summary = logic.read_reset_summary(text)
    assert (summary.resets, summary.samples, summary.unknown) == (3, 40, 2)


@pytest.mark.parametrize("text", ["resets 3 during_decision 1 short_pulses 1 samples 40 unknown 2\n",
                                  "reset test done\n",
                                  "resets 0 during_decision 0 short_pulses 0 samples 0 unknown 0\nreset test done\n"])
def test_unfinished_reset_test_fails(text):
    with pytest.raises(LogicBenchError):
        logic.read_reset_summary(text)


def test_reset_test_finds_an_unreset_register(tmp_path):
    source = logic.RTL.read_text()
    assert "            data       <= '0;\n" in source
    unreset = tmp_path / "sar_logic.sv"
    unreset.write_text(source.replace("            data       <= '0;\n", ""))
    assert logic.run_reset_test(tmp_path, unreset, logic.RESET_SEED).unknown > 0
    assert logic.run_reset_test(tmp_path, logic.RTL, logic.RESET_SEED).unknown == 0


def test_overlap_summary_is_read():
    text = ("overlap test, 12 cases over 36 frames\n"
            "decisions 288 overlapping 240 both_latches 72 dac_wrong 63 code_wrong 0 frames 36 failures 30\n"
            "overlap test done\n")
    summary = logic.read_overlap_summary(text)
    assert (summary.both_latches, summary.dac_wrong, summary.failures) == (72, 63, 30)


@pytest.mark.parametrize("text", ["decisions 288 overlapping 240 both_latches 0 dac_wrong 0 code_wrong 0 frames 36 failures 0\n",
                                  "overlap test done\n",
                                  "decisions 0 overlapping 0 both_latches 0 dac_wrong 0 code_wrong 0 frames 0 failures 0\n"
                                  "overlap test done\n"])
def test_unfinished_overlap_test_fails(text):
    with pytest.raises(LogicBenchError):
        logic.read_overlap_summary(text)


def test_overlap_test_finds_latches_set_together(tmp_path):
    source = logic.RTL.read_text()
    lockout = "pointer[bit_index] & cmpn & ~cmpp & ~bitp[bit_index]"
    assert lockout in source
    late = tmp_path / "sar_logic.sv"
    late.write_text(source.replace(lockout, "pointer[bit_index] & cmpn & ~bitp[bit_index]"))
    assert logic.run_overlap_test(tmp_path, late).both_latches > 0
    summary = logic.run_overlap_test(tmp_path, logic.RTL)
    assert (summary.both_latches, summary.dac_wrong, summary.code_wrong) == (0, 0, 0)


def test_results_add_in_either_order():
    wide = logic.evaluate(run([10, 10, 10], voltages=(0.0, -0.3011, 0.1)), ideal())
    lownoise = logic.evaluate(run([10, 40, 40], mode_from=1, voltages=(0.0, 0.2, 0.4987)), ideal())
    assert (wide.lowest, wide.highest, lownoise.lowest, lownoise.highest) == (50, 153, 179, 255)
    for first, second in ((wide, lownoise), (lownoise, wide)):
        total = logic.Result()
        total.add(first)
        total.add(second)
        assert total.checked == {0: 2, 1: 2}
        assert (total.lowest, total.highest) == (50, 255)


def test_full_scale_current_spans_the_p_side():
    parameters = {f"weight_p{group}_v": LSB * 2**group for group in range(7)} | {"gain_wide_ohm": 50e3}
    assert logic.full_scale_current(parameters) == pytest.approx(0.5 / 50e3)
    with pytest.raises(LogicBenchError):
        logic.full_scale_current({"gain_wide_ohm": 50e3})
