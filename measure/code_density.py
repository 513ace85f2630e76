import numpy

from measure.common import MeasureError, print_figure, run_command, run_path
from measure.spectrum import BITS, read_codes

MINIMUM_MEAN_HITS = 8


def ramp_linearity(codes, bits=BITS):
    """DNL and INL of the inner codes from the histogram of a ramp that overdrives both ends.

    The end codes collect the overdrive and are dropped. The INL of a code is the error of
    the transition at its top, so the endpoint form is zero at both ends of the inner range.
    """
    top = 2 ** bits - 1
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("no codes")
    if not numpy.all(numpy.isfinite(codes)) or numpy.any(codes != numpy.round(codes)):
        raise MeasureError("a code is not an integer")
    if numpy.min(codes) < 0 or numpy.max(codes) > top:
        raise MeasureError(f"a code is outside 0 to {top}")
    counts = numpy.bincount(codes.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise MeasureError(f"the ramp does not reach both code 0 and code {top}")
    inner = counts[1:top]
    mean = float(numpy.mean(inner))
    if mean < MINIMUM_MEAN_HITS:
        raise MeasureError(f"{mean:.3g} hits per inner code on average, wanted at least {MINIMUM_MEAN_HITS}")

    dnl = inner / mean - 1.0
    inl = numpy.cumsum(dnl)
    inner_codes = numpy.arange(1, top)
    slope, intercept = numpy.polyfit(inner_codes, inl, 1)
    inl_best_fit = inl - (intercept + slope * inner_codes)
    return {
        "codes": inner_codes,
        "counts": counts,
        "mean_hits": mean,
        "dnl": dnl,
        "inl": inl,
        "inl_best_fit": inl_best_fit,
        "missing": [int(code) for code in inner_codes[inner == 0]],
        "dnl_max": float(numpy.max(numpy.abs(dnl))),
        "inl_max": float(numpy.max(numpy.abs(inl))),
        "inl_best_fit_max": float(numpy.max(numpy.abs(inl_best_fit))),
    }


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.code_density CODES_FILE")
    result = ramp_linearity(read_codes(run_path(arguments[0]), None))
    print_figure("dnl_max_lsb", result["dnl_max"])
    print_figure("inl_max_lsb", result["inl_max"])
    print_figure("missing_codes", len(result["missing"]))


if __name__ == "__main__":
    run_command(main, "code_density")
