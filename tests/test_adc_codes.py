import pytest

from measure.adc_codes import code_figures, read_codes
from measure.adc_schedule import (CONVERSION, PERIOD, START, point_time, read_schedule, stimulus,
                                  supply_events, trial_at_threshold)
from measure.common import MeasureError

HIGH = 1.8


def pulse_rows(codes):
    """time, valid, d7 .. d0 for a valid pulse of one cycle per code, sampled every 5 ns."""
    rows = []
    for index, code in enumerate(codes):
        start = (index + 1) * CONVERSION
        bits = [HIGH * ((code >> (7 - bit)) & 1) for bit in range(8)]
        for step in range(-2, 10):
            time = start + step * 5e-9
            valid = HIGH if 0 <= step * 5e-9 < PERIOD else 0.0
            rows.append([time, valid] + bits)
    return rows


def write_schedule(tmp_path, text):
    path = tmp_path / "schedule.txt"
    path.write_text(text)
    return str(path)


def test_codes_are_read_msb_first():
    assert read_codes(pulse_rows([2, 253, 128]), HIGH) == [2, 253, 128]


def test_error_and_move_are_worst_in_either_order(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, "0 2 quiet\n1 200 quiet\n2 2 rise:az\n3 200 fall:low\n"))
    figures = code_figures(schedule, [3, 197, 3, 199])
    assert figures["code_error_max_lsb"] == 3
    assert figures["code_move_max_lsb"] == 2
    figures = code_figures(schedule, [0, 201, 4, 201])
    assert figures["code_error_max_lsb"] == 2
    assert figures["code_move_max_lsb"] == 4
    assert figures["first_code_error_lsb"] == 2


def test_move_is_against_the_quiet_code_not_the_ideal(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, "0 100 quiet\n1 100 rise:high\n"))
    figures = code_figures(schedule, [101, 101])
    assert figures["code_error_max_lsb"] == 1
    assert figures["code_move_max_lsb"] == 0


def test_missing_conversions_fail(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, "0 2 quiet\n1 37 quiet\n"))
    with pytest.raises(MeasureError):
        code_figures(schedule, [2])


@pytest.mark.parametrize("text", ["0 2\n", "0 2 loud\n", "1 2 quiet\n", "0 300 quiet\n", "0 x quiet\n", ""])
def test_garbled_schedule_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_schedule(write_schedule(tmp_path, text))


def test_thresholds_next_to_a_code():
    # 127 = 0111 1111: the LSB trial sits below it and the MSB trial above it
    assert trial_at_threshold(127, "low") == 7
    assert trial_at_threshold(127, "high") == 0
    assert trial_at_threshold(128, "low") == 0
    assert trial_at_threshold(128, "high") == 7
    assert trial_at_threshold(2, "low") == 6
    assert trial_at_threshold(253, "high") == 6
    with pytest.raises(MeasureError):
        trial_at_threshold(0, "low")


def test_supply_edge_lands_before_the_point(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, "0 2 quiet\n1 2 rise:az\n2 2 fall:az\n"))
    events = supply_events(schedule)
    az_open = START + CONVERSION + 7.5 * PERIOD
    rises = [time for time, level in events if level == 1]
    assert any(az_open - 3.5e-9 < time < az_open - 2.5e-9 for time in rises)
    az_open += CONVERSION
    falls = [time for time, level in events if level == -1]
    assert any(az_open - 3.5e-9 < time < az_open - 2.5e-9 for time in falls)
    assert point_time(1, 2, "az") == pytest.approx(az_open - CONVERSION - 3e-9)


def test_stimulus_holds_each_input_through_its_sample(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, "0 2 quiet\n1 253 quiet\n"))
    text = stimulus(schedule)
    assert "0.50625" in text and "1.290625" in text
    assert "{vdd+" not in text
