import math
import os
import re

import numpy

from measure.common import MeasureError, print_figure, run_command, run_path

BITS = 8
POINTS = 1024
HARMONICS = range(2, 6)
LEAKAGE_LIMIT = 10.0
CODE_LINE = re.compile(r"\s*[+-]?[0-9]+\s*", re.ASCII)


def read_codes(path, points, bits=BITS):
    """Output codes, one integer a line; `points` of them, or any number when it is None."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not CODE_LINE.fullmatch(line):
                raise MeasureError(f"{path}:{number}: not one integer code: {line.strip()!r}")
            code = int(line)
            if not 0 <= code < 2 ** bits:
                raise MeasureError(f"{path}:{number}: code {code} is outside 0 to {2 ** bits - 1}")
            codes.append(code)
    if not codes:
        raise MeasureError(f"{path}: no codes")
    if points is not None and len(codes) != points:
        raise MeasureError(f"{path}: {len(codes)} codes, wanted {points}")
    return codes


def check_codes(codes, bits):
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("no codes")
    if not numpy.all(numpy.isfinite(codes)):
        raise MeasureError("a code is not a number")
    if numpy.min(codes) < 0 or numpy.max(codes) > 2 ** bits - 1:
        raise MeasureError(f"a code is outside 0 to {2 ** bits - 1}")
    return codes


def folded_bin(harmonic, cycles, points):
    index = harmonic * cycles % points
    return min(index, points - index)


def decibels(ratio):
    return 10.0 * math.log10(ratio)


def analyse(codes, cycles, bits=BITS):
    """Coherent spectrum of a sine record of whole cycles, without a window.

    Bin powers are mean squares, so that the bins sum to the mean square of the record
    and the carrier bin of a sine of amplitude A holds A^2 / 2.
    """
    codes = check_codes(codes, bits)
    points = codes.size
    if points & (points - 1):
        raise MeasureError(f"{points} points is not a power of two")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)):
        raise MeasureError(f"cycles {cycles!r} is not an integer")
    cycles = int(cycles)
    if not 0 < cycles < points // 2:
        raise MeasureError(f"{cycles} cycles is not between 0 and {points // 2} for {points} points")
    if math.gcd(cycles, points) != 1:
        raise MeasureError(f"{cycles} cycles is not co-prime with {points} points")
    if numpy.all(codes == codes[0]):
        raise MeasureError(f"the record is all code {codes[0]:g}")

    spectrum = numpy.fft.rfft(codes) / points
    power = 2.0 * numpy.abs(spectrum) ** 2
    power[0] /= 2.0
    power[-1] /= 2.0
    full_scale = 2.0 ** (2 * bits - 3)
    # a floor at -300 dBFS keeps an exactly empty bin finite in the figures and the plot
    power = numpy.maximum(power, full_scale * 1e-30)

    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    peak = int(numpy.argmax(power[1:])) + 1
    if peak != cycles:
        raise MeasureError(f"the largest bin is {peak}, not {cycles}: "
                           "the record is not coherent or has other cycles")

    carrier = power[cycles]
    noise = float(numpy.sum(others))
    harmonic_bins = sorted({folded_bin(harmonic, cycles, points) for harmonic in HARMONICS}
                           - {0, cycles})
    # a record of whole cycles leaves both bins beside the carrier in the noise floor;
    # leakage from a record that is not whole cycles lifts both well above it
    beside = [index for index in (cycles - 1, cycles + 1) if index > 0 and index not in harmonic_bins]
    mean_noise = noise / (points // 2 - 1)
    if beside and min(power[index] for index in beside) > LEAKAGE_LIMIT * mean_noise:
        raise MeasureError("the bins beside the carrier stand above the noise floor: "
                           "the record is not whole cycles")
    spur = int(numpy.argmax(others))
    distortion = float(sum(power[index] for index in harmonic_bins))

    sndr = decibels(carrier / noise)
    return {
        "points": points,
        "cycles": cycles,
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": decibels(carrier / others[spur]),
        "spur_bin": spur,
        "thd_db": decibels(distortion / carrier),
        "harmonic_bins": harmonic_bins,
        "signal_dbfs": decibels(carrier / full_scale),
        "noise_dbfs": decibels(noise / full_scale),
        "bins_dbfs": 10.0 * numpy.log10(power / full_scale),
    }


def main(arguments):
    if len(arguments) not in (2, 3):
        raise MeasureError("usage: python3 -m measure.spectrum CODES_FILE CYCLES [POINTS]")
    try:
        cycles = int(arguments[1])
        points = int(arguments[2]) if len(arguments) == 3 else POINTS
    except ValueError:
        raise MeasureError(f"cycles and points must be integers: {' '.join(arguments[1:])}")
    result = analyse(read_codes(run_path(arguments[0]), points), cycles)
    print_figure("sndr_db", result["sndr_db"])
    print_figure("enob", result["enob"])
    print_figure("sfdr_db", result["sfdr_db"])
    print_figure("thd_db", result["thd_db"])


if __name__ == "__main__":
    run_command(main, "spectrum")
