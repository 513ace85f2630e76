import datetime
import os
import re

from measure.common import MeasureError, run_command
from measure.records import read_figures, signoff_lines, simulate

CONFIGURATION = "signoff/skasegadc.toml"
OUTPUT = "build/adc_mismatch"
SAMPLES = 20
FIGURES = ["code_error_max_lsb", "code_move_max_lsb", "first_code_error_lsb", "power_mw"]
CONVERSION = re.compile(r"^conversion (\d+): input code (\d+), supply (\S+), code (\d+), error ([+-]\d+)$")


def codes_off(path):
    """The conversions of a run log whose code differs from the input's, as 'code read as code'."""
    off = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CONVERSION.match(line.strip())
            if match and int(match.group(5)) != 0:
                off.append(f"{match.group(2)} read {match.group(4)} ({match.group(3)})")
    return off


def sample_row(name, log):
    try:
        figures = read_figures(log)
    except MeasureError as error:
        return f"| {name} | did not run: {error} | | | | |", False
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        return f"| {name} | did not finish: no {', '.join(missing)} | | | | |", False
    holds = figures["code_error_max_lsb"] <= 1 and figures["code_move_max_lsb"] <= 1
    off = ", ".join(codes_off(log)) or "none"
    return (f"| {name} | {figures['code_error_max_lsb']:g} | {figures['code_move_max_lsb']:g} | "
            f"{figures['first_code_error_lsb']:g} | {figures['power_mw']:.3f} | {off} |"), holds


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.adc_mismatch RECORD")
    started = datetime.datetime.now(datetime.timezone.utc)
    jobs = os.environ.get("JOBS", str(os.cpu_count() or 1))
    log = os.path.join(OUTPUT, "signoff_sim.log")
    code = simulate([CONFIGURATION, "adc_dc", "--corner", "typical", "--samples", str(SAMPLES),
                     "-j", jobs, "--out", OUTPUT], log)
    runs = os.path.join(OUTPUT, "spec", "adc_dc")
    rows, failed, missed = [], [], []
    for name, folder in [("nominal", "typical")] + [(f"{k}", f"typical_sample_{k}") for k in range(1, SAMPLES + 1)]:
        row, holds = sample_row(name, os.path.join(runs, folder, "run.log"))
        rows.append(row)
        if "did not" in row:
            failed.append(name)
        elif not holds:
            missed.append(name)
    lines = [
        "# The converter over mismatch",
        "",
        "Written by `make adc-mismatch` (measure/adc_mismatch.py), which runs adc_dc at typical with "
        f"`signoff sim` over its nominal run and {SAMPLES} mismatch samples of signoff's fixed seeds, on the "
        "netlists that signoff/skasegadc.toml names. Each row is one run: the worst code error of the "
        "eight quiet conversions, the worst move of the four ripple inputs against their quiet codes, "
        "the first valid code's error, the supply power, and every conversion that read another code. "
        f"Started {started:%Y-%m-%d %H:%M} UTC; signoff sim exited with {code}.",
        "",
        "| Sample | Code error (LSB) | Move (LSB) | First code (LSB) | Power (mW) | Conversions off |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"Runs over 1 LSB of code error or move: {', '.join(missed) or 'none'}. "
        f"Runs that did not finish: {', '.join(failed) or 'none'}.",
        "",
        "signoff sim's own summary:",
        "",
        "```",
        *signoff_lines(log),
        "```",
    ]
    with open(arguments[0], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"adc_mismatch: {len(rows)} runs, {len(missed)} over 1 LSB, {len(failed)} did not finish")
    if failed:
        raise MeasureError(f"runs that did not finish: {', '.join(failed)}")


if __name__ == "__main__":
    run_command(main, "adc_mismatch")
