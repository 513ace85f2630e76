import os
import subprocess
import sys

import numpy
import pytest

from measure.common import MeasureError
from measure.spectrum import analyse, read_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS = 1024
CYCLES = 31


def sine_codes(bits=8, level_dbfs=-0.5, cycles=CYCLES, points=POINTS, harmonics=()):
    """A quantised sine; harmonics are (order, level in dBc) pairs."""
    amplitude = 2 ** (bits - 1) * 10 ** (level_dbfs / 20)
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points + 0.3
    wave = numpy.sin(phase)
    for order, level in harmonics:
        wave = wave + 10 ** (level / 20) * numpy.sin(order * phase)
    return numpy.round((2 ** bits - 1) / 2 + amplitude * wave).astype(int)


def direct_sndr(codes, cycles):
    """SNDR of the best sine at the carrier, fitted by direct sums rather than an FFT."""
    codes = numpy.asarray(codes, dtype=float)
    points = codes.size
    angle = 2 * numpy.pi * cycles * numpy.arange(points) / points
    in_phase = 2 / points * numpy.sum(codes * numpy.cos(angle))
    quadrature = 2 / points * numpy.sum(codes * numpy.sin(angle))
    residue = codes - codes.mean() - in_phase * numpy.cos(angle) - quadrature * numpy.sin(angle)
    signal = (in_phase ** 2 + quadrature ** 2) / 2
    return 10 * numpy.log10(signal / numpy.mean(residue ** 2))


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))


def run_spectrum(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.spectrum", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_ideal_sine_gives_the_quantisation_limit():
    codes = sine_codes()
    assert codes.min() >= 0 and codes.max() <= 255
    result = analyse(codes, CYCLES)
    assert 49.2 < result["sndr_db"] < 49.6
    assert result["sndr_db"] == pytest.approx(direct_sndr(codes, CYCLES), abs=1e-6)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["enob"] == pytest.approx(7.9, abs=0.05)
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)
    assert len(result["bins_dbfs"]) == POINTS // 2 + 1
    assert result["bins_dbfs"][CYCLES] == pytest.approx(result["signal_dbfs"])
    assert result["sfdr_db"] > 55


def test_third_harmonic_sets_sfdr_and_thd():
    result = analyse(sine_codes(bits=12, harmonics=[(3, -40)]), CYCLES, bits=12)
    assert result["sfdr_db"] == pytest.approx(40, abs=0.5)
    assert result["thd_db"] == pytest.approx(-40, abs=0.5)
    assert result["spur_bin"] == 3 * CYCLES
    assert result["sndr_db"] == pytest.approx(40, abs=0.5)


def test_harmonics_fold_into_the_first_zone():
    # the 5th harmonic of 201 cycles lands on 1005, which folds to bin 19
    result = analyse(sine_codes(bits=12, cycles=201, harmonics=[(5, -46)]), 201, bits=12)
    assert result["spur_bin"] == 19
    assert result["thd_db"] == pytest.approx(-46, abs=0.5)


@pytest.mark.parametrize("harmonics", [[(2, -50), (3, -35)], [(2, -35), (3, -50)]])
def test_the_larger_harmonic_sets_sfdr_in_either_order(harmonics):
    result = analyse(sine_codes(bits=12, harmonics=harmonics), CYCLES, bits=12)
    assert result["sfdr_db"] == pytest.approx(35, abs=0.5)
    power = 10 ** -3.5 + 10 ** -5
    assert result["thd_db"] == pytest.approx(10 * numpy.log10(power), abs=0.5)


def test_a_larger_harmonic_gives_a_lower_sfdr():
    small = analyse(sine_codes(bits=12, harmonics=[(3, -50)]), CYCLES, bits=12)
    large = analyse(sine_codes(bits=12, harmonics=[(3, -30)]), CYCLES, bits=12)
    assert small["sfdr_db"] == pytest.approx(50, abs=0.5)
    assert large["sfdr_db"] == pytest.approx(30, abs=0.5)


def test_command_prints_the_figures(tmp_path):
    codes = sine_codes()
    path = tmp_path / "codes.txt"
    write_codes(path, codes)
    result = run_spectrum(path, CYCLES)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"sndr_db", "enob", "sfdr_db", "thd_db"}
    assert float(figures["sndr_db"]) == pytest.approx(direct_sndr(codes, CYCLES), abs=1e-4)
    assert float(figures["enob"]) == pytest.approx(7.9, abs=0.05)


def test_wrong_number_of_points_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, sine_codes()[:1000])
    with pytest.raises(MeasureError):
        read_codes(str(path), POINTS)
    result = run_spectrum(path, CYCLES)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def test_record_that_is_not_a_power_of_two_fails():
    with pytest.raises(MeasureError):
        analyse(sine_codes(points=1000), CYCLES)


@pytest.mark.parametrize("cycles", [31.5, 30.9, 31.01])
def test_record_that_is_not_whole_cycles_fails(cycles):
    with pytest.raises(MeasureError):
        analyse(sine_codes(cycles=cycles), CYCLES)


@pytest.mark.parametrize("record, cycles", [(32, 32), (31, 0), (31, 512), (31, 543), (31, 31.0), (31, "31")])
def test_cycles_that_are_not_a_co_prime_integer_below_nyquist_fail(record, cycles):
    with pytest.raises(MeasureError):
        analyse(sine_codes(cycles=record), cycles)


@pytest.mark.parametrize("cycles", [29, 33, 93])
def test_wrong_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        analyse(sine_codes(), cycles)


def test_record_of_one_code_fails():
    with pytest.raises(MeasureError):
        analyse([128] * POINTS, CYCLES)


def test_code_out_of_range_fails(tmp_path):
    with pytest.raises(MeasureError):
        analyse(sine_codes(level_dbfs=3), CYCLES)
    path = tmp_path / "codes.txt"
    codes = list(sine_codes())
    codes[7] = 256
    write_codes(path, codes)
    with pytest.raises(MeasureError):
        read_codes(str(path), POINTS)


@pytest.mark.parametrize("line", ["12.0", "0x1f", "12 13", "", "twelve", "1_2"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "codes.txt"
    lines = [str(code) for code in sine_codes()]
    lines[100] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_codes(str(path), POINTS)
    assert run_spectrum(path, CYCLES).returncode != 0


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_codes(str(path), POINTS)
    with pytest.raises(MeasureError):
        read_codes(str(tmp_path / "none.txt"), POINTS)
    result = run_spectrum(tmp_path / "none.txt", CYCLES)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_command_rejects_cycles_that_are_not_a_number(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, sine_codes())
    result = run_spectrum(path, "31.5")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
