import datetime
import os
import re
import shutil

from measure.common import MeasureError, run_command
from measure.records import read_figures, signoff_lines, simulate

CONFIGURATION = "signoff/skasegadc.toml"
OUTPUT = "build/adc_mismatch"
SAMPLES = 20
FIGURES = ["code_error_max_lsb", "code_move_max_lsb", "first_code_error_lsb", "power_mw"]
CONVERSION = re.compile(r"^conversion (\d+): input code (\d+), supply (\S+), code (\d+), error ([+-]\d+)$")


def codes_off(path):
    """The conversions of a post log whose code differs from the input's, as 'code read as code'."""
    off = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CONVERSION.match(line.strip())
            if match and int(match.group(5)) != 0:
                off.append(f"{match.group(2)} read {match.group(4)} ({match.group(3)})")
    return off


def run_figures(folder):
    """The figures of one adc_dc run: the bench's own (power) from run.log, the codes' from post.log."""
    figures = {}
    for log in ("run.log", "post.log"):
        figures.update(read_figures(os.path.join(folder, log)))
    return figures


def sample_row(name, folder):
    try:
        figures = run_figures(folder)
    except MeasureError as error:
        return f"| {name} | did not run: {error} | | | | |", False
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        return f"| {name} | did not finish: no {', '.join(missing)} | | | | |", False
    holds = figures["code_error_max_lsb"] <= 1 and figures["code_move_max_lsb"] <= 1
    off = ", ".join(codes_off(os.path.join(folder, "post.log"))) or "none"
    return (f"| {name} | {figures['code_error_max_lsb']:g} | {figures['code_move_max_lsb']:g} | "
            f"{figures['first_code_error_lsb']:g} | {figures['power_mw']:.3f} | {off} |"), holds


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.adc_mismatch RECORD")
    started = datetime.datetime.now(datetime.timezone.utc)
    jobs = os.environ.get("JOBS", str(os.cpu_count() or 1))
    folder = os.path.join(OUTPUT, "runs")
    log = os.path.join(OUTPUT, "signoff_sim.log")
    # signoff refuses an --out folder that holds files of others, such as this log or an earlier run's
    shutil.rmtree(OUTPUT, ignore_errors=True)
    code = simulate([CONFIGURATION, "adc_dc", "--corner", "typical", "--samples", str(SAMPLES),
                     "-j", jobs, "--out", folder], log)
    write_record(arguments[0], started, code, folder, log)


def write_record(path, started, code, folder, log):
    """Writes the record from signoff sim's run folders and log, and fails when a run did not finish."""
    runs = os.path.join(folder, "spec", "adc_dc")
    rows, failed, missed = [], [], []
    for name, run in [("nominal", "typical")] + [(f"{k}", f"typical_sample_{k}") for k in range(1, SAMPLES + 1)]:
        row, holds = sample_row(name, os.path.join(runs, run))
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
        "The last line of signoff sim's summary below names the blocks that ran as schematics; the others "
        f"ran from their extracted layout. Started {started:%Y-%m-%d %H:%M} UTC; signoff sim exited with {code}.",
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
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"adc_mismatch: {len(rows)} runs, {len(missed)} over 1 LSB, {len(failed)} did not finish")
    if failed:
        raise MeasureError(f"runs that did not finish: {', '.join(failed)}")


if __name__ == "__main__":
    run_command(main, "adc_mismatch")
