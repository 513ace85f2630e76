import numpy

from measure.common import MeasureError, print_figure, read_columns, run_command, run_path

CODES = 256
VREF = 0.9
IDEAL_LSB = VREF / 288
HALF_UNITS = 127


def linearity(levels):
    """DNL and best-fit INL of a DAC, in LSB of the best-fit line."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasureError(f"{levels.size} levels, wanted {CODES}")
    if not numpy.all(numpy.isfinite(levels)):
        raise MeasureError("a level is not a number")
    codes = numpy.arange(CODES)
    slope, intercept = numpy.polyfit(codes, levels, 1)
    if slope == 0:
        raise MeasureError("the levels do not move")
    dnl = numpy.diff(levels) / slope - 1.0
    inl = (levels - (intercept + slope * codes)) / slope
    return {
        "lsb": slope,
        "offset": intercept + slope * 127.5,
        "dnl": dnl,
        "inl": inl,
        "monotonic": bool(numpy.all(numpy.diff(levels) * numpy.sign(slope) > 0)),
    }


def half_gain_errors(levels):
    """Each half's full-scale gain error in ideal LSB over its 127 switched units, positive when strong.

    Words 0 to 127 are the PMOS half, which sources and pulls the output down as the word falls;
    words 128 to 255 are the NMOS half. The half-units and the converter's offset cancel in each span.
    """
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasureError(f"{levels.size} levels, wanted {CODES}")
    if not numpy.all(numpy.isfinite(levels)):
        raise MeasureError("a level is not a number")
    p_span = levels[127] - levels[0]
    n_span = levels[255] - levels[128]
    return {
        "p": p_span / IDEAL_LSB - HALF_UNITS,
        "n": n_span / IDEAL_LSB - HALF_UNITS,
    }


def read_levels(path):
    rows = read_columns(path, 2)
    codes = [round(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise MeasureError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return [row[1] for row in rows]


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.linearity LEVELS_FILE")
    levels = read_levels(run_path(arguments[0]))
    result = linearity(levels)
    gain = half_gain_errors(levels)
    print_figure("dnl_max_lsb", float(numpy.max(numpy.abs(result["dnl"]))))
    print_figure("inl_max_lsb", float(numpy.max(numpy.abs(result["inl"]))))
    print_figure("lsb_mv", result["lsb"] * 1e3)
    print_figure("monotonic", 1 if result["monotonic"] else 0)
    print_figure("gain_p_error_lsb", gain["p"])
    print_figure("gain_n_error_lsb", gain["n"])
    print_figure("gain_error_max_lsb", max(abs(gain["p"]), abs(gain["n"])))


if __name__ == "__main__":
    run_command(main, "linearity")
