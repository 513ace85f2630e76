import os
import subprocess
import sys

import numpy
import pytest

from measure.common import MeasureError
from measure.linearity import CODES, half_gain_errors, linearity, read_levels

LSB = 3.125e-3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ideal_levels():
    return 0.9 + (numpy.arange(CODES) - 127.5) * LSB


def test_ideal_levels_have_no_error():
    result = linearity(ideal_levels())
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["offset"] == pytest.approx(0.9, abs=1e-9)
    assert numpy.max(numpy.abs(result["dnl"])) < 1e-9
    assert numpy.max(numpy.abs(result["inl"])) < 1e-9
    assert result["monotonic"]


def test_one_wide_step_gives_its_dnl_with_sign():
    levels = ideal_levels()
    levels[100:] += 0.4 * LSB
    result = linearity(levels)
    assert result["dnl"][99] == pytest.approx(0.4, abs=0.01)
    levels = ideal_levels()
    levels[100:] -= 0.4 * LSB
    assert linearity(levels)["dnl"][99] == pytest.approx(-0.4, abs=0.01)


def test_bow_gives_best_fit_inl():
    codes = numpy.arange(CODES)
    bow = 0.8 * ((codes - 127.5) / 127.5) ** 2
    result = linearity(ideal_levels() + bow * LSB)
    # a parabola of peak 0.8 LSB about its best-fit line peaks at 2/3 of that at the ends
    assert numpy.max(numpy.abs(result["inl"])) == pytest.approx(0.8 * 2 / 3, abs=0.02)
    assert result["inl"][0] > 0 and result["inl"][128] < 0


def test_a_falling_dac_is_measured_in_its_own_sense():
    result = linearity(ideal_levels()[::-1])
    assert result["lsb"] == pytest.approx(-LSB)
    assert result["monotonic"]


def test_missing_code_is_not_monotonic():
    levels = ideal_levels()
    levels[50] = levels[48]
    result = linearity(levels)
    assert not result["monotonic"]
    assert numpy.min(result["dnl"]) < -1


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_dnl_is_found_in_either_order(tmp_path, first, second):
    levels = ideal_levels()
    levels[60:] += first * LSB
    levels[200:] += second * LSB
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{code} {level}\n" for code, level in enumerate(levels)))
    output = subprocess.run([sys.executable, "-m", "measure.linearity", str(path)],
                            capture_output=True, text=True, check=True, cwd=ROOT).stdout
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert float(figures["dnl_max_lsb"]) == pytest.approx(0.5, abs=0.01)


def test_short_file_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{code} {0.5 + code * LSB}\n" for code in range(200)))
    with pytest.raises(MeasureError):
        read_levels(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("0 0.5\n1 nan-ish\n")
    with pytest.raises(MeasureError):
        read_levels(str(path))
    result = subprocess.run([sys.executable, "-m", "measure.linearity", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.linearity", str(tmp_path / "none.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "dnl_max_lsb" not in result.stdout


def test_ideal_levels_have_no_gain_error():
    gain = half_gain_errors(ideal_levels())
    assert gain["p"] == pytest.approx(0, abs=1e-9)
    assert gain["n"] == pytest.approx(0, abs=1e-9)


def test_a_short_half_reads_negative_and_the_other_half_stays():
    # the NMOS half 0.4 % short: its 127 units span 0.508 LSB less
    levels = ideal_levels()
    codes = numpy.arange(128, CODES)
    levels[128:] = levels[128] + (codes - 128) * LSB * 0.996
    gain = half_gain_errors(levels)
    assert gain["n"] == pytest.approx(-0.508, abs=0.001)
    assert gain["p"] == pytest.approx(0, abs=1e-9)


def test_a_strong_pmos_half_reads_positive():
    # words below 127 move further down when the PMOS half is 0.2 % strong
    levels = ideal_levels()
    codes = numpy.arange(128)
    levels[:128] = levels[127] - (127 - codes) * LSB * 1.002
    gain = half_gain_errors(levels)
    assert gain["p"] == pytest.approx(0.254, abs=0.001)
    assert gain["n"] == pytest.approx(0, abs=1e-9)


def test_an_offset_and_the_half_units_leave_the_gain_alone():
    levels = ideal_levels() + 7e-3
    levels[128:] += 0.3 * LSB
    gain = half_gain_errors(levels)
    assert gain["p"] == pytest.approx(0, abs=1e-9)
    assert gain["n"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("p_scale, n_scale, worst", [(1.003, 0.999, 0.381), (0.999, 1.003, 0.381)])
def test_worst_gain_error_is_found_in_either_half(tmp_path, p_scale, n_scale, worst):
    levels = ideal_levels()
    levels[:128] = levels[127] - (127 - numpy.arange(128)) * LSB * p_scale
    levels[128:] = levels[128] + (numpy.arange(128, CODES) - 128) * LSB * n_scale
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{code} {level}\n" for code, level in enumerate(levels)))
    output = subprocess.run([sys.executable, "-m", "measure.linearity", str(path)],
                            capture_output=True, text=True, check=True, cwd=ROOT).stdout
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert float(figures["gain_error_max_lsb"]) == pytest.approx(worst, abs=0.001)
    assert float(figures["gain_p_error_lsb"]) == pytest.approx((p_scale - 1) * 127, abs=0.001)
    assert float(figures["gain_n_error_lsb"]) == pytest.approx((n_scale - 1) * 127, abs=0.001)


def test_gain_of_garbled_levels_fails():
    levels = ideal_levels()
    levels[3] = numpy.nan
    with pytest.raises(MeasureError):
        half_gain_errors(levels)
    with pytest.raises(MeasureError):
        half_gain_errors(levels[:200])
