import os
import subprocess
import sys

import numpy
import pytest

from measure.code_density import ramp_linearity
from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 256
HITS = 64


def ideal_transitions():
    """Input levels in LSB where the code steps up to 1 .. 255."""
    return numpy.arange(1.0, CODES)


def ramp_codes(transitions, hits=HITS, start=-4.0, stop=CODES + 3.0):
    """Codes of a ramp sampled `hits` times a LSB from start to stop."""
    steps = numpy.arange(int((stop - start) * hits))
    levels = start + (steps + 0.5) / hits
    return numpy.searchsorted(transitions, levels, side="right")


def run_code_density(path):
    return subprocess.run([sys.executable, "-m", "measure.code_density", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_ideal_ramp_has_no_error():
    result = ramp_linearity(ramp_codes(ideal_transitions()))
    assert list(result["codes"]) == list(range(1, 255))
    assert result["mean_hits"] == pytest.approx(HITS)
    assert result["dnl_max"] < 1e-9
    assert result["inl_max"] < 1e-9
    assert result["inl_best_fit_max"] < 1e-9
    assert result["missing"] == []


def test_a_code_twice_as_wide_gives_its_dnl_with_sign():
    transitions = ideal_transitions()
    transitions[99] -= 0.5
    transitions[100] += 0.5
    result = ramp_linearity(ramp_codes(transitions))
    dnl = dict(zip(result["codes"], result["dnl"]))
    inl = dict(zip(result["codes"], result["inl"]))
    assert dnl[100] == pytest.approx(1.0, abs=0.01)
    assert dnl[99] == pytest.approx(-0.5, abs=0.01)
    assert dnl[101] == pytest.approx(-0.5, abs=0.01)
    assert dnl[50] == pytest.approx(0.0, abs=0.01)
    assert inl[99] == pytest.approx(-0.5, abs=0.01)
    assert inl[100] == pytest.approx(0.5, abs=0.01)
    assert inl[101] == pytest.approx(0.0, abs=0.01)
    assert result["dnl_max"] == pytest.approx(1.0, abs=0.01)
    assert result["inl_max"] == pytest.approx(0.5, abs=0.01)


def test_a_narrow_code_reads_negative():
    transitions = ideal_transitions()
    transitions[199] += 0.3
    result = ramp_linearity(ramp_codes(transitions))
    dnl = dict(zip(result["codes"], result["dnl"]))
    assert dnl[200] == pytest.approx(-0.3, abs=0.02)
    assert dnl[199] == pytest.approx(0.3, abs=0.02)


def test_missing_code_is_listed():
    transitions = ideal_transitions()
    transitions[49] = transitions[50] = 50.5
    result = ramp_linearity(ramp_codes(transitions))
    dnl = dict(zip(result["codes"], result["dnl"]))
    assert dnl[50] == pytest.approx(-1.0)
    assert result["missing"] == [50]
    assert result["dnl_max"] == pytest.approx(1.0)


def test_bow_gives_best_fit_inl():
    codes = numpy.arange(1, CODES)
    bow = 0.8 * (1 - ((codes - 128) / 127) ** 2)
    result = ramp_linearity(ramp_codes(ideal_transitions() + bow, hits=256))
    # a bow of 0.8 LSB peaks at 0.8 in the endpoint form and at 2/3 of that, at the ends, about the best line
    assert result["inl_max"] == pytest.approx(0.8, abs=0.02)
    assert result["inl_best_fit_max"] == pytest.approx(0.8 * 2 / 3, abs=0.02)
    assert result["inl"][126] > 0
    assert result["inl_best_fit"][0] < 0 and result["inl_best_fit"][126] > 0


def test_ramp_that_never_reaches_the_top_fails():
    with pytest.raises(MeasureError):
        ramp_linearity(ramp_codes(ideal_transitions(), stop=254.5))
    with pytest.raises(MeasureError):
        ramp_linearity(ramp_codes(ideal_transitions(), start=1.5))


def test_short_empty_and_garbled_records_fail():
    with pytest.raises(MeasureError):
        ramp_linearity(ramp_codes(ideal_transitions(), hits=7))
    with pytest.raises(MeasureError):
        ramp_linearity([])
    codes = list(ramp_codes(ideal_transitions()))
    for bad in (256, -1, 3.5, float("nan")):
        garbled = codes.copy()
        garbled[500] = bad
        with pytest.raises(MeasureError):
            ramp_linearity(garbled)


@pytest.mark.parametrize("wide, narrow", [(60, 200), (200, 60)])
def test_command_prints_the_worst_figures(tmp_path, wide, narrow):
    transitions = ideal_transitions()
    transitions[wide] += 0.7
    transitions[narrow] = transitions[narrow - 1]
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code}\n" for code in ramp_codes(transitions)))
    result = run_code_density(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"dnl_max_lsb", "inl_max_lsb", "missing_codes"}
    assert float(figures["dnl_max_lsb"]) == pytest.approx(1.0, abs=0.02)
    assert float(figures["missing_codes"]) == 1
    assert float(figures["inl_max_lsb"]) == pytest.approx(1.0, abs=0.02)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    result = run_code_density(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "dnl_max_lsb" not in result.stdout
    path = tmp_path / "codes.txt"
    path.write_text("0\n1\nfive\n255\n")
    result = run_code_density(path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
