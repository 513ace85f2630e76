import pytest

from measure.common import MeasureError
from measure.results import extracted_cells, limit_text, netlist_sentence, read_values, table


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_each_value_lands_under_its_corner(tmp_path):
    configuration = write(tmp_path, '[[spec]]\nname = "gain"\nfigure = "b.g"\nmin = 30\n', "c.toml")
    values = read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                         "gain,slow_hot,31.5,dB,extracted\ngain,typical,33.25,dB,extracted\n"))
    lines = table(configuration, values)
    assert lines[2] == "| gain | at least 30 | 33.25 | 31.5 |  |  |  |  | dB | extracted |"


def test_limits_read_as_the_row_says():
    assert limit_text({"max": 0.76, "samples": 20, "statistic": "3sigma"}) == "at most 0.76, 20 samples (3sigma)"
    assert limit_text({"min": 44, "stretch": True}) == "at least 44 (stretch)"


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(str(tmp_path / "none.csv"))
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, "row,where,value\ngain,typical,3\n"))
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, "row,where,value,unit,netlist\ngain,typical,n/a,dB,schematic\n"))


def test_drawn_cells_come_from_the_layout_keys(tmp_path):
    configuration = write(tmp_path, '[library]\ncells = ["amp", "dac", "bias"]\nschematic = "cells/{cell}.spice"\n'
                                    '[[cell]]\nname = "dac"\nlayout = "build/{cell}.gds"\n', "c.toml")
    assert extracted_cells(configuration) == (["dac"], ["amp", "bias"])
    assert netlist_sentence(configuration).startswith("Extracted from the drawn layout: dac. From the schematic: amp, bias.")
    every = write(tmp_path, '[library]\ncells = ["a", "b"]\nlayout = "build/{cell}.gds"\n', "d.toml")
    assert extracted_cells(every) == (["a", "b"], [])
    none = write(tmp_path, '[library]\ncells = ["a"]\n', "e.toml")
    assert netlist_sentence(none) == "Every block is simulated from its schematic."
