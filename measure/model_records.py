import argparse
import dataclasses
import datetime
import hashlib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

from measure.code_density import ramp_linearity
from measure.common import MeasureError, run_command
from measure.spectrum import BITS, analyse, read_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
PARAMETERS = "model/parameters"
OUTPUT = "build/model_records"
CONVERTER = "model/skasegadc.sv"
SOURCES = ["model/adc_analog_model.sv", "rtl/switch_decoder.sv", "rtl/sar_register.sv",
           "rtl/adc_control.sv", "rtl/adc_logic.sv", CONVERTER]
BENCHES = {"model_ramp": "verif/model_ramp.sv", "model_sine": "verif/model_sine.sv"}
JOBS = 4
TIMEOUT_SECONDS = 300

SAMPLE_RATE = 1.0e6
# 263 LSB over 8448 conversions is 32 samples a code
RAMP_CONVERSIONS = 8448
RAMP_START_LSB = -4.0
RAMP_STOP_LSB = 259.0
POINTS = 1024
FREQUENCY_CYCLES = (3, 31, 127, 251, 383, 509)
FREQUENCY_DBFS = -0.5
AMPLITUDE_CYCLES = 31
AMPLITUDES_DBFS = (-0.5, -3.0, -6.0, -12.0, -20.0, -40.0)

FAILURE_LINE = re.compile(r"FATAL|fatal|ERROR|Error:")
SEED = re.compile(r"parameter\s+int\s+Seed\s*=\s*(\d+)")


@dataclasses.dataclass(frozen=True)
class Job:
    corner: str
    name: str
    bench: str
    plusargs: tuple
    cycles: int = 0


@dataclasses.dataclass
class Outcome:
    job: Job
    figures: dict = None
    error: str = None
    seconds: float = 0.0


def sine_name(cycles, dbfs):
    return f"sine_{cycles}_{dbfs:g}dBFS"


def corner_jobs(corner, parameters):
    """The ramp and every sine of one corner; the sine at 31 cycles and -0.5 dBFS serves both tables."""
    jobs = [Job(corner, "ramp", "model_ramp",
                (("model_parameters", parameters), ("conversions", RAMP_CONVERSIONS),
                 ("start", RAMP_START_LSB), ("stop", RAMP_STOP_LSB)))]
    sines = [(cycles, FREQUENCY_DBFS) for cycles in FREQUENCY_CYCLES]
    sines += [(AMPLITUDE_CYCLES, dbfs) for dbfs in AMPLITUDES_DBFS if (AMPLITUDE_CYCLES, dbfs) not in sines]
    for cycles, dbfs in sines:
        jobs.append(Job(corner, sine_name(cycles, dbfs), "model_sine",
                        (("model_parameters", parameters), ("points", POINTS), ("cycles", cycles),
                         ("amplitude_dbfs", dbfs)), cycles))
    return jobs


def transition_levels(codes, start, stop, bits=BITS):
    """Input levels in LSB above code 0's centre where the code steps up to 1 .. 2^bits - 1.

    Conversion n of N samples start + (n + 0.5)(stop - start) / N, so the number of codes
    below k places the k-th transition to within half a step of the ramp.
    """
    codes = numpy.asarray(codes, dtype=int)
    counts = numpy.bincount(codes, minlength=2 ** bits)
    step = (stop - start) / codes.size
    return start + step * numpy.cumsum(counts)[:-1]


def worst(values, codes):
    """The value of largest magnitude, with its sign, and the code where it lies."""
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), int(codes[index])


def ramp_figures(codes, start=RAMP_START_LSB, stop=RAMP_STOP_LSB):
    linearity = ramp_linearity(codes)
    levels = transition_levels(codes, start, stop)
    steps = numpy.arange(1, 2 ** BITS)
    # code n is centred at n LSB, so its lower transition lies half an LSB below
    error = levels - (steps - 0.5)
    return {
        "dnl": worst(linearity["dnl"], linearity["codes"]),
        "inl": worst(linearity["inl"], linearity["codes"]),
        "inl_best_fit": worst(linearity["inl_best_fit"], linearity["codes"]),
        "missing": linearity["missing"],
        "transition_error": worst(error, steps),
        "mean_hits": linearity["mean_hits"],
    }


def sine_figures(codes, cycles):
    result = analyse(codes, cycles)
    return {key: result[key] for key in ("sndr_db", "enob", "sfdr_db")}


def measure_codes(job, path):
    if job.bench == "model_ramp":
        return ramp_figures(read_codes(path, RAMP_CONVERSIONS))
    return sine_figures(read_codes(path, POINTS), job.cycles)


def first_failure_line(path):
    with open(path, errors="replace") as handle:
        for line in handle:
            if FAILURE_LINE.search(line):
                return line.strip()
    return None


def run_job(job, command, codes, log, timeout=TIMEOUT_SECONDS):
    """Runs one bench and measures its codes; any failure comes back as its message."""
    started = time.monotonic()
    outcome = Outcome(job)
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
        line = first_failure_line(log)
        if result.returncode != 0:
            raise MeasureError(f"{os.path.basename(command[0])} exited with {result.returncode}"
                               f"{': ' + line if line else ''}, see {relative(log)}")
        if line:
            raise MeasureError(f"{line}, see {relative(log)}")
        outcome.figures = measure_codes(job, codes)
    except subprocess.TimeoutExpired:
        outcome.error = f"ran over {timeout:g} s and was stopped, see {relative(log)}"
    except MeasureError as error:
        outcome.error = str(error)
    # anything else that the measurement raises on these codes is a failure of this run too
    except Exception as error:
        outcome.error = f"{type(error).__name__}: {error}"
    outcome.seconds = time.monotonic() - started
    return outcome


def compile_bench(top, bench, folder, timeout=TIMEOUT_SECONDS):
    """Compiles a bench with the converter; returns the program, or raises with the reason."""
    program = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}_compile.log")
    sources = [os.path.join(ROOT, path) for path in [bench] + SOURCES]
    try:
        with open(log, "w") as output:
            result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", program] + sources,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("iverilog is not installed")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"iverilog ran over {timeout:g} s on {bench}")
    if result.returncode != 0 or not os.path.isfile(program):
        raise MeasureError(f"iverilog could not compile {bench}: {first_failure_line(log) or 'no message'}, "
                           f"see {relative(log)}")
    return program


def run_corners(parameters, output, jobs, timeout=TIMEOUT_SECONDS):
    """Compiles the benches once and runs every corner's jobs, jobs at a time."""
    work = [job for corner, path in parameters.items() if path for job in corner_jobs(corner, path)]
    if not work:
        return []
    shutil.rmtree(output, ignore_errors=True)
    os.makedirs(output)
    programs, refusals = {}, {}
    for top, bench in BENCHES.items():
        try:
            programs[top] = compile_bench(top, bench, output, timeout)
        except MeasureError as error:
            refusals[top] = str(error)
    for corner, path in parameters.items():
        if path:
            os.makedirs(os.path.join(output, corner), exist_ok=True)

    def run(job):
        if job.bench in refusals:
            return Outcome(job, error=refusals[job.bench])
        folder = os.path.join(output, job.corner)
        codes = os.path.join(folder, f"{job.name}.txt")
        command = ["vvp", "-n", programs[job.bench], f"+codes={codes}"]
        command += [f"+{key}={value}" for key, value in job.plusargs]
        return run_job(job, command, codes, os.path.join(folder, f"{job.name}.log"), timeout)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, work))


def parameter_files(folder, corners=CORNERS):
    """Each corner's parameter file, or None where it has none."""
    files = {}
    for corner in corners:
        path = os.path.join(folder, f"{corner}.txt")
        files[corner] = path if os.path.isfile(path) else None
    return files


def describe_file(path):
    """A file's first 12 hex digits of SHA-256 and its first line."""
    with open(path, "rb") as handle:
        data = handle.read()
    first = data.decode(errors="replace").splitlines()[:1]
    return hashlib.sha256(data).hexdigest()[:12], (first[0].strip() if first else "")


def tree_commit():
    """The tree's commit as `git rev-parse --short HEAD`, marked when the tree has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"git: {error}")
    if head.returncode != 0 or status.returncode != 0:
        raise MeasureError(f"git: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def model_seed(path=os.path.join(ROOT, CONVERTER)):
    with open(path) as handle:
        found = SEED.findall(handle.read())
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} Seed parameters, wanted 1")
    return int(found[0])


def relative(path):
    """A path inside the tree as the tree names it."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def at_code(figure):
    value, code = figure
    return f"{value:+.3f} at {code}"


def code_density_table(parameters, outcomes):
    lines = [
        "| Corner | DNL (LSB) | INL, endpoint (LSB) | INL, best fit (LSB) | Missing codes "
        "| Transition error (LSB) | Hits a code |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, path in parameters.items():
        outcome = outcomes.get((corner, "ramp"))
        if not path:
            lines.append(f"| {corner} | not run | | | | | |")
        elif outcome is None or outcome.error:
            lines.append(f"| {corner} | failed, see below | | | | | |")
        else:
            figures = outcome.figures
            missing = ", ".join(str(code) for code in figures["missing"]) or "none"
            lines.append(f"| {corner} | {at_code(figures['dnl'])} | {at_code(figures['inl'])} | "
                         f"{at_code(figures['inl_best_fit'])} | {missing} | "
                         f"{at_code(figures['transition_error'])} | {figures['mean_hits']:.1f} |")
    return lines


def sine_cell(path, outcome):
    if not path:
        return "not run"
    if outcome is None or outcome.error:
        return "failed, see below"
    figures = outcome.figures
    return f"{figures['sndr_db']:.2f} / {figures['enob']:.2f} / {figures['sfdr_db']:.1f}"


def sine_table(first, settings, parameters, outcomes):
    """Rows of (label, job name) with one column a corner."""
    lines = [f"| {first} | " + " | ".join(parameters) + " |", "|---" * (len(parameters) + 1) + "|"]
    for label, name in settings:
        cells = [sine_cell(path, outcomes.get((corner, name))) for corner, path in parameters.items()]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def frequency_table(parameters, outcomes):
    settings = [(f"{cycles * SAMPLE_RATE / POINTS / 1e3:.1f} kHz ({cycles} cycles)",
                 sine_name(cycles, FREQUENCY_DBFS)) for cycles in FREQUENCY_CYCLES]
    return sine_table("Input", settings, parameters, outcomes)


def amplitude_table(parameters, outcomes):
    settings = [(f"{dbfs:g} dBFS", sine_name(AMPLITUDE_CYCLES, dbfs)) for dbfs in AMPLITUDES_DBFS]
    return sine_table("Amplitude", settings, parameters, outcomes)


def cell(text):
    return text.replace("|", "\\|")


def write_record(path, parameters, outcomes, facts):
    """Writes the record; returns the problems that make the command fail."""
    by_name = {(outcome.job.corner, outcome.job.name): outcome for outcome in outcomes}
    problems = list(facts.get("problems", []))
    files = ["| Corner | Parameter file | SHA-256, first 12 digits | First line |", "|---|---|---|---|"]
    not_run = []
    for corner, file in parameters.items():
        if file:
            digest, first = describe_file(file)
            files.append(f"| {corner} | {relative(file)} | {digest} | {cell(first) or '(empty)'} |")
        else:
            reason = f"no {relative(os.path.join(facts['folder'], corner + '.txt'))}"
            files.append(f"| {corner} | not run: {reason} | | |")
            not_run.append((corner, reason))
    failures = [outcome for outcome in outcomes if outcome.error]
    problems += [f"{corner} not run" for corner, _ in not_run]
    if failures:
        problems.append(f"{len(failures)} of {len(outcomes)} runs failed, each listed in {path}")
    ran = [corner for corner, file in parameters.items() if file]
    seed = facts["seed"] if facts["seed"] is not None else "unknown"
    longest = max((outcome.seconds for outcome in outcomes), default=0.0)
    lines = [
        "# The converter model's long records",
        "",
        "Written by `make model-records` (measure/model_records.py) from the tree at commit "
        f"{facts['commit']}, started {facts['started']:%Y-%m-%d %H:%M} UTC, finished in "
        f"{facts['seconds']:.0f} s. Every figure comes from the real-number model of the converter "
        "(model/skasegadc.sv: rtl/adc_logic.sv around model/adc_analog_model.sv) in Icarus Verilog, "
        "with each corner's parameters from element runs of the transistor blocks at that corner "
        "(measure/model_bench.py); no transistor simulation runs here. The table gives each "
        "parameter file as it was read, and its first line says what wrote it. The comparator noise "
        f"of every run starts from seed {seed}, the Seed default of model/skasegadc.sv. Each run "
        f"has {TIMEOUT_SECONDS} s; the longest took {longest:.0f} s.",
        "",
        *files,
        "",
        "## Code density",
        "",
        f"verif/model_ramp.sv drives a linear ramp from {RAMP_START_LSB:g} to {RAMP_STOP_LSB:g} LSB "
        f"above the centre of code 0 over {RAMP_CONVERSIONS} conversions, about "
        f"{RAMP_CONVERSIONS / (RAMP_STOP_LSB - RAMP_START_LSB):.0f} samples a code, and "
        "measure/code_density.py takes DNL and INL from the histogram of the inner codes 1 to 254. "
        "Each figure is the worst value with its sign and the code where it lies; the INL of a code "
        "is the error of its upper transition. The transition error is a transition's distance "
        "from its ideal level, n - 0.5 LSB above 0.5 V for the step up to code n, offset and gain "
        "error included; the ramp's known levels place each transition to within half a step "
        "(1/64 LSB).",
        "",
        *code_density_table(parameters, by_name),
        "",
        "## SNDR over input frequency",
        "",
        f"verif/model_sine.sv drives a coherent sine of {FREQUENCY_DBFS:g} dBFS, {POINTS} points at "
        f"{SAMPLE_RATE / 1e6:g} MS/s, and measure/spectrum.py analyses the record without a window. "
        "Each cell gives SNDR in dB, ENOB in bits and SFDR in dBc.",
        "",
        *frequency_table(parameters, by_name),
        "",
        "## SNDR over amplitude",
        "",
        f"The same bench at {AMPLITUDE_CYCLES} cycles, "
        f"{AMPLITUDE_CYCLES * SAMPLE_RATE / POINTS / 1e3:.1f} kHz. Each cell gives SNDR in dB, "
        "ENOB in bits and SFDR in dBc.",
        "",
        *amplitude_table(parameters, by_name),
        "",
        "## Failures",
        "",
    ]
    if failures:
        lines += ["| Corner | Run | Message |", "|---|---|---|"]
        lines += [f"| {outcome.job.corner} | {outcome.job.name} | {cell(outcome.error)} |"
                  for outcome in failures]
    else:
        lines.append(f"None of the {len(outcomes)} runs at {', '.join(ran) or 'no corner'} failed.")
    lines += ["", "## Not run", ""]
    lines += [f"- {corner}: {reason}" for corner, reason in not_run] or ["Every corner ran."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return problems


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_records")
    parser.add_argument("record")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--parameters", default=os.path.join(ROOT, PARAMETERS),
                        help="the folder of CORNER.txt parameter files")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        raise MeasureError(f"--jobs {options.jobs}: wanted at least 1")
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    problems = []
    try:
        commit = tree_commit()
    except MeasureError as error:
        commit = f"unknown ({error})"
        problems.append(f"the tree's commit is not known: {error}")
    try:
        seed = model_seed()
    except (MeasureError, OSError) as error:
        seed = None
        problems.append(f"the model's seed is not known: {error}")
    parameters = parameter_files(options.parameters)
    outcomes = run_corners(parameters, os.path.join(ROOT, OUTPUT), options.jobs)
    facts = {"commit": commit, "started": started, "seconds": time.monotonic() - clock, "seed": seed,
             "folder": options.parameters, "problems": problems}
    problems = write_record(options.record, parameters, outcomes, facts)
    failed = sum(1 for outcome in outcomes if outcome.error)
    print(f"model_records: {len(outcomes)} runs at {sum(1 for path in parameters.values() if path)} corners, "
          f"{failed} failed, written to {options.record}")
    if problems:
        raise MeasureError("; ".join(problems))


if __name__ == "__main__":
    run_command(main, "model_records")
