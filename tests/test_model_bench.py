import numpy
import pytest

from measure.common import MeasureError
from measure.model_bench import (LSB, comparator_offset, echoed, element_configurations,
                                 element_include, element_parameters, level_error, nodesets,
                                 select_lines)

UNIT = 1.0e-6
RESISTANCE = 3125.0


def ideal_rows(p_scale=1.0, n_scale=1.0, leg_weight=None):
    """Element points of an ideal DAC: output, PMOS current, NMOS current."""
    rows = []
    for name, _ in element_configurations():
        p = n = 0.0
        half, _, element = name.partition("_")
        scale = p_scale if half == "p" else n_scale
        if element.startswith("source"):
            current = 16 * UNIT * scale
        elif element.startswith("leg"):
            j = int(element[3:])
            weight = (leg_weight or {}).get((half, j), 2 ** j)
            current = 16 * UNIT * scale * weight / (weight + 16 - 2 ** j)
        elif element == "half":
            current = 0.5 * UNIT * scale
        elif element == "full":
            current = 128 * UNIT * scale
        else:
            current = 0.0
        if half == "p":
            p = current
        elif half == "n":
            n = current
        rows.append([0.9 + RESISTANCE * (n - p), p, n])
    return rows


def test_every_configuration_gives_each_source_one_path():
    for name, halves in element_configurations():
        for half in ("p", "n"):
            selects = halves[half]
            for source in range(8):
                paths = selects["out_sel"][source] + selects["seg_sel"][source] + selects["dump_sel"][source]
                if not name.endswith("_full"):
                    assert paths == 1, (name, half, source)
        assert len(select_lines(halves)) == 29 * 2


def test_include_steps_each_line_at_half_integers():
    configurations = element_configurations()
    text = element_include(configurations)
    line = next(row for row in text.splitlines() if row.startswith("bp_out_sel3 "))
    # p_source3 is configuration 4: the line rises before it and falls after it
    assert "3.49,0, 3.51,1, 4.49,1, 4.51,0" in line


def test_ideal_elements_give_ideal_parameters():
    parameters = element_parameters(ideal_rows(), element_configurations())
    assert parameters["p_source3"] == pytest.approx(16 * UNIT)
    assert parameters["n_half"] == pytest.approx(0.5 * UNIT)
    assert parameters["p_transresistance"] == pytest.approx(RESISTANCE)
    assert parameters["n_transresistance"] == pytest.approx(RESISTANCE)
    for j in range(4):
        assert parameters[f"n_leg{j}"] == pytest.approx(2 ** j)


def test_a_strong_half_and_a_heavy_leg_show_in_their_own_parameters():
    rows = ideal_rows(p_scale=1.02, n_scale=0.97, leg_weight={("n", 3): 7.5, ("p", 0): 1.05})
    parameters = element_parameters(rows, element_configurations())
    assert parameters["p_source0"] == pytest.approx(16.32 * UNIT)
    assert parameters["n_source7"] == pytest.approx(15.52 * UNIT)
    assert parameters["n_leg3"] == pytest.approx(7.5)
    assert parameters["p_leg0"] == pytest.approx(1.05)
    assert parameters["p_leg3"] == pytest.approx(8.0)


def test_a_half_moving_the_output_the_wrong_way_fails():
    rows = ideal_rows()
    names = [name for name, _ in element_configurations()]
    full = names.index("n_full")
    rows[full][0] = 0.9 - (rows[full][0] - 0.9)
    with pytest.raises(MeasureError, match="wrong way"):
        element_parameters(rows, element_configurations())
    with pytest.raises(MeasureError, match="element points"):
        element_parameters(ideal_rows()[:-1], element_configurations())


def test_level_error_finds_the_worst_word_in_either_sign():
    transistor = 0.9 + (numpy.arange(256) - 127.5) * LSB
    model = transistor.copy()
    model[10] += 0.3 * LSB
    model[200] -= 0.4 * LSB
    assert level_error(model, transistor) == (pytest.approx(0.4), 200)
    model[10] += 0.2 * LSB
    assert level_error(model, transistor) == (pytest.approx(0.5), 10)
    assert level_error(transistor, model) == (pytest.approx(0.5), 10)
    with pytest.raises(MeasureError):
        level_error(model[:255], transistor)
    model[3] = numpy.nan
    with pytest.raises(MeasureError):
        level_error(model, transistor)


def test_comparator_offset_has_the_sign_of_the_decision():
    # the second stage sits 1 mV low at the auto-zero point: vin must exceed the DAC level by
    # 1 mV over the gain of 100 before the comparator decides 1
    assert comparator_offset(0.9, -1e-3, 100.0) == pytest.approx(1e-5)
    assert comparator_offset(0.9, 2e-3, 100.0) == pytest.approx(-2e-5)
    with pytest.raises(MeasureError):
        comparator_offset(0.9, 0.2, 100.0)
    with pytest.raises(MeasureError):
        comparator_offset(0.9, 1e-3, 0.0)


def test_echoed_values_must_be_there_once_and_be_numbers():
    assert echoed("a 1\ntop_trip 0.9005\n", "top_trip") == pytest.approx(0.9005)
    with pytest.raises(MeasureError):
        echoed("a 1\n", "top_trip")
    with pytest.raises(MeasureError):
        echoed("top_trip 0.9\ntop_trip 0.8\n", "top_trip")
    with pytest.raises(MeasureError):
        echoed("top_trip nan(x)\n", "top_trip")


def test_nodesets_take_the_loops_and_fail_without_a_file(tmp_path):
    names = ["feedback", "load", "tail", "replica_gate"]
    lines = [f"xbias.{name} = 0.{i}" for i, name in enumerate(names)]
    lines += [f"xdac_p.xsource{i}_node = 1.5" for i in range(8)] + [f"xdac_n.xsource{i}_node = 0.3" for i in range(8)]
    lines += ["xiv.gate_p = 1.26", "vdac = 0.9"]
    lines += ["xbias.xresistor_a1.x0.rb = 0.3", "p_out_sel3 = 1.8", "vsense_p#branch = 1e-6"]
    path = tmp_path / "operating_point.txt"
    path.write_text("\n".join(lines) + "\n")
    text = nodesets(str(path))
    assert ".nodeset v(xbias.tail)=0.2" in text and "gate_p" not in text and "vdac" not in text
    assert "rb" not in text and "p_out_sel3" not in text and "branch" not in text
    with pytest.raises(MeasureError):
        nodesets(str(tmp_path / "missing.txt"))
    path.write_text("xbias.tail = garbled\n")
    with pytest.raises(MeasureError):
        nodesets(str(path))


def test_the_bench_must_be_told_which_record_to_make():
    from measure.model_bench import main
    for arguments in ([], ["sndr"], ["sine", "levels"]):
        with pytest.raises(MeasureError, match="usage"):
            main(arguments)
