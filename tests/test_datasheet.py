import os
import subprocess
import sys

import numpy
import pytest

from measure.common import MeasureError
from measure.datasheet import (dac_linearity_data, dac_step_data, envelope, group_values, instantiated_cells,
                               limit_text, model_spectrum_data, netlist_source, span)
from measure.results import read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def groups(tmp_path, text):
    path = write(tmp_path / "values.csv", HEADER + text)
    return group_values(read_values(path), path)


def test_envelope_takes_each_point_from_either_curve():
    first, second = [1.0, 5.0, -2.0], [3.0, 0.5, -1.0]
    for curves in ([first, second], [second, first]):
        least, greatest = envelope(curves)
        assert list(least) == [1.0, 0.5, -2.0]
        assert list(greatest) == [3.0, 5.0, -1.0]
    with pytest.raises(MeasureError):
        envelope([[1.0, 2.0], [1.0]])


def test_span_of_corners_gives_least_typical_and_greatest(tmp_path):
    rows = groups(tmp_path, "gain,slow_hot,31.5,dB,schematic\ngain,typical,33.25,dB,schematic\n"
                            "gain,fast_cold,35,dB,schematic\ngain,slow_cold,30,dB,schematic\n"
                            "gain,fast_hot,34,dB,schematic\n")
    assert span({"name": "gain"}, rows["gain"]) == (["30", "33.25", "35"], "five corners")


def test_span_names_the_corners_not_measured(tmp_path):
    rows = groups(tmp_path, "gain,fast_hot,34,dB,schematic\ngain,slow_hot,31.5,dB,schematic\n")
    cells, over = span({"name": "gain"}, rows["gain"])
    assert cells == ["31.5", "not measured", "34"]
    assert over == "slow_hot and fast_hot (not measured at typical, slow_cold and fast_cold)"


def test_span_of_samples_and_of_a_statistic(tmp_path):
    rows = groups(tmp_path, "dnl,typical sample 1,0.3,LSB,schematic\ndnl,typical sample 2,0.1,LSB,schematic\n"
                            'spread,"typical, sigma of 20 samples",0.245,LSB,schematic\n')
    cells, over = span({"name": "dnl", "samples": 2}, rows["dnl"])
    assert cells == ["0.1", "0.2", "0.3"]
    assert over.startswith("2 mismatch samples at typical")
    assert span({"name": "spread"}, rows["spread"]) == (["0.245"] * 3, "sigma of 20 mismatch samples at typical")


def test_a_row_without_values_is_not_measured():
    cells, over = span({"name": "model_sndr"}, None)
    assert cells == ["not measured"] * 3
    assert over == "five corners"


def test_limits_read_as_the_row_says():
    assert limit_text({"max": 0.6, "samples": 20}) == "at most 0.6 in each of 20 samples"
    assert limit_text({"max": 0.253, "samples": 20, "statistic": "sigma"}) == "at most 0.253 for the sigma of 20 samples"
    assert limit_text({"min": 44, "stretch": True}) == "at least 44 (stretch)"
    assert limit_text({"stretch": True}) == "no limit (stretch)"


def test_cells_are_found_on_continued_lines_and_in_included_cells(tmp_path):
    deck = write(tmp_path / "bench.sp", "title\n.include $ROOT/cells/adc_core.spice\n"
                                        "xamp a b\n+ c opamp w=2\n")
    cells = instantiated_cells(deck)
    assert {"opamp", "dac_p_half", "dac_n_half", "comparator"} <= cells
    assert "c" not in cells


def test_each_row_says_what_its_figure_comes_from():
    configuration = {"path": "signoff/skasegadc.toml", "drawn": ["dac_p_half", "dac_n_half"],
                     "data": {"bench": [{"name": "dac_psrr", "deck": "benches/dac_psrr.sp"},
                                        {"name": "switch_resistance", "deck": "benches/switch_resistance.sp"},
                                        {"name": "comparator_noise", "deck": "benches/comparator_noise.sp"}]}}
    def source(name, figure, configuration_name="skasegadc"):
        return netlist_source(configuration_name, configuration, {"name": name, "figure": figure})
    assert source("dac_psrr", "dac_psrr.psrr_db") == "schematic, DAC halves extracted"
    assert source("dac_psrr", "dac_psrr.psrr_db", "skasegadc_dac") == "schematic, DAC halves extracted"
    assert source("sampling_switch_resistance", "switch_resistance.ron_max_ohm") == "schematic"
    assert source("comparator_noise", "comparator_noise.noise_uv_rms").endswith("estimate from .noise")
    assert source("model_sndr", "model.sndr_db") == "real-number model"
    assert source("model_agreement", "model_levels.dac_level_error_max_lsb") == \
        "real-number model against a transistor sweep, DAC halves extracted"
    assert source("logic_bench", "logic_check.failures") == "logic simulation"
    with pytest.raises(MeasureError):
        source("gain", "missing_bench.gain_db")


def test_span_of_a_crossing_names_its_settings(tmp_path):
    rows = groups(tmp_path, "settle,slow_hot vdd=1.98,45.33,ns,schematic\n"
                            "margin,fast_hot temp=-20 vdd=1.62,61.5,mV,schematic\n"
                            "margin,slow_cold temp=85 vdd=1.98,58,mV,schematic\n")
    assert span({"name": "settle"}, rows["settle"]) == (["45.33"] * 3, "slow_hot with vdd=1.98")
    cells, over = span({"name": "margin"}, rows["margin"])
    assert cells == ["58", "not measured", "61.5"]
    assert over == "fast_hot with temp=-20, vdd=1.62 and slow_cold with temp=85, vdd=1.98"
    mixed = groups(tmp_path, "settle,slow_hot vdd=1.98,45.33,ns,schematic\nsettle,typical,35.3,ns,schematic\n")
    with pytest.raises(MeasureError, match="mixes"):
        span({"name": "settle"}, mixed["settle"])


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError, match="unknown place"):
        groups(tmp_path, "gain,typical corner,3,dB,schematic\n")
    for place in ("slow_hot vdd", "nocorner vdd=1.98", "slow_hot vdd=1.98 temp"):
        with pytest.raises(MeasureError, match="unknown place"):
            groups(tmp_path, f"gain,{place},3,dB,schematic\n")
    levels = "".join(f"{code} {0.5 + code * 3.125e-3}\n" for code in range(256))
    write(tmp_path / "dac_linearity" / "typical" / "dac_levels.txt", levels)
    write(tmp_path / "dac_linearity" / "typical_sample_1" / "dac_levels.txt", levels)
    assert numpy.max(numpy.abs(dac_linearity_data(str(tmp_path), 1)["inl"][1])) < 1e-9
    with pytest.raises(MeasureError, match="typical_sample_2"):
        dac_linearity_data(str(tmp_path), 2)
    write(tmp_path / "dac_step" / "typical" / "dac_step_wave.txt", "0 0.5 0 1.3\n1e-9 0.6 1e-9 nan?\n")
    with pytest.raises(MeasureError, match="dac_step_wave.txt:2"):
        dac_step_data(str(tmp_path))
    with pytest.raises(MeasureError, match="--without-model-spectrum"):
        model_spectrum_data(str(tmp_path))


def test_the_command_stops_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.datasheet", str(tmp_path), str(tmp_path / "out"),
                             "--run", "empty"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "values.csv: no such file" in result.stderr
    assert not (tmp_path / "out").exists()
