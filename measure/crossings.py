import datetime
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from measure.common import MeasureError, run_command
from measure.records import signoff_lines, simulate

CONFIGURATION = "verif/crossings.toml"
OUTPUT = "build/crossings"

# the shortest benches of each block
BENCHES = {
    "bias": ["bias_loop", "bias_startup"],
    "dac_p_half, dac_n_half": ["dac_psrr", "dac_linearity"],
    "iv_converter": ["iv_loop", "dac_step"],
    "comparator": ["autozero_loop", "comparator_decision"],
    "sample_hold": ["switch_resistance"],
}

FIGURE = re.compile(r"\s*[A-Za-z_]\w*=")

# the sampling switches' on-resistance at the locked corners that reach the range's ends
SWITCH_CORNERS = ["slow_cold", "slow_hot", "fast_hot"]


def crossing_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise MeasureError(f"{path}: no [[corner]]")
    return corners


def jobs(corners):
    benches = [bench for group in BENCHES.values() for bench in group]
    for corner in corners:
        yield corner["name"], benches
    for corner in SWITCH_CORNERS:
        yield corner, BENCHES["sample_hold"]


def run_job(job):
    corner, benches = job
    folder = os.path.join(OUTPUT, corner)
    log = os.path.join(OUTPUT, f"{corner}.log")
    code = simulate([CONFIGURATION, *benches, "--corner", corner, "--samples", "0", "-j", "1",
                     "--out", folder], log)
    return corner, benches, code, signoff_lines(log)


def ran(bench, corner, output):
    """signoff sim prints a line of figures for every bench run that it could read."""
    prefix = f"{bench} {corner}:"
    # a run that timed out or crashed gets a line under the same prefix, with no figure in it
    return any(line.startswith(prefix) and FIGURE.match(line[len(prefix):]) for line in output)


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
    if "res" in corner:
        parts.append(f"{corner['res']} resistors and {corner['cap']} capacitors")
    return ", ".join(parts)


def write_record(path, corners, results, started):
    lines = [
        "# Crossings of the ranges",
        "",
        "Written by `make crossings` (measure/crossings.py), which runs each block's shortest benches "
        "with `signoff sim` at the crossings of the specification's ranges that the five locked corners "
        "leave out (verif/crossings.toml), and the sampling switches' on-resistance bench at slow_cold, "
        "slow_hot and fast_hot. Every line below each case is signoff's own output for that run, "
        "misses included. The netlists are those that signoff/skasegadc.toml names (schematic or "
        f"extracted, as each line says). Started {started:%Y-%m-%d %H:%M} UTC.",
        "",
        "| Case | Process, supply, temperature, passives | Benches |",
        "|---|---|---|",
    ]
    described = {corner["name"]: describe(corner) for corner in corners}
    for corner, benches, _, _ in results:
        lines.append(f"| {corner} | {described.get(corner, 'a locked corner')} | {', '.join(benches)} |")
    misses = []
    for corner, benches, code, output in results:
        lines += ["", f"## {corner}", ""]
        if code != 0:
            lines.append(f"signoff sim exited with {code}.")
            lines.append("")
        lines.append("```")
        lines += output or ["(no output)"]
        lines.append("```")
        misses += [f"{corner}: {line}" for line in output if line.startswith("row ") and ", met " not in line]
    unread = [f"{bench} at {corner}" for corner, benches, _, output in results
              for bench in benches if not ran(bench, corner, output)]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["No row was missed in the runs that gave figures."]
    lines += ["", "## Runs without figures", ""]
    lines += [f"- {run}" for run in unread] or ["None."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses, unread


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.crossings RECORD")
    started = datetime.datetime.now(datetime.timezone.utc)
    corners = crossing_corners(CONFIGURATION)
    workers = int(os.environ.get("JOBS", os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_job, jobs(corners)))
    misses, failed = write_record(arguments[0], corners, results, started)
    print(f"crossings: {len(results)} cases, {len(misses)} rows missed, written to {arguments[0]}")
    if failed:
        raise MeasureError(f"no figures from {', '.join(failed)}")


if __name__ == "__main__":
    run_command(main, "crossings")
