import os
import re
import subprocess

import numpy

from measure.common import MeasureError, print_figure, read_columns, run_command
from measure.linearity import IDEAL_LSB as LSB
from measure.linearity import VREF
from measure.linearity import read_levels as read_sweep_levels
from measure.model_records import compile_bench, first_failure_line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = 8
LEGS = 4
POINTS = 1024
CYCLES = 31
AMPLITUDE_DBFS = -0.5
NGSPICE_MINUTES = 20
MODEL_SECONDS = 300

# Each element configuration sets every select line of both halves. A half that is not
# being measured idles as the decoder leaves it: source 0 on its divider, the rest dumped.
LINES = ("out_sel", "seg_sel", "dump_sel")


def idle_half():
    return {
        "out_sel": [0] * SOURCES,
        "seg_sel": [1] + [0] * (SOURCES - 1),
        "dump_sel": [0] + [1] * (SOURCES - 1),
        "fine": [0] * LEGS,
        "half_on": 0,
    }


def element_configurations():
    """Named configurations, the idle one first; the measured half differs from idle in one element."""
    configurations = [("idle", {"p": idle_half(), "n": idle_half()})]
    for half in ("p", "n"):
        for source in range(SOURCES):
            selects = idle_half()
            selects["out_sel"][source] = 1
            selects["dump_sel"][source] = 0
            selects["seg_sel"][source] = 0
            if source == 0:
                # source 1 feeds the divider in place of source 0
                selects["seg_sel"][1] = 1
                selects["dump_sel"][1] = 0
            configurations.append((f"{half}_source{source}", {half: selects}))
        for leg in range(LEGS):
            selects = idle_half()
            selects["fine"][leg] = 1
            configurations.append((f"{half}_leg{leg}", {half: selects}))
        selects = idle_half()
        selects["half_on"] = 1
        configurations.append((f"{half}_half", {half: selects}))
        # every coarse source out, for the transresistance at full scale
        selects = idle_half()
        selects["out_sel"] = [1] * SOURCES
        selects["seg_sel"] = [0] * SOURCES
        selects["dump_sel"] = [0] * SOURCES
        configurations.append((f"{half}_full", {half: selects}))
    for name, halves in configurations:
        for half in ("p", "n"):
            halves.setdefault(half, idle_half())
    return configurations


def select_lines(halves):
    """Line name and level (0 or 1) of all 58 select lines."""
    lines = []
    for half in ("p", "n"):
        selects = halves[half]
        for line in LINES:
            for index in reversed(range(SOURCES)):
                lines.append((f"{half}_{line}{index}", selects[line][index]))
        for index in reversed(range(LEGS)):
            lines.append((f"{half}_fine{index}", selects["fine"][index]))
        lines.append((f"{half}_half_on", selects["half_on"]))
    return lines


def element_include(configurations):
    """Select lines as steps of v(element), changing at half-integer values."""
    table = {}
    for _, halves in configurations:
        for line, level in select_lines(halves):
            table.setdefault(line, []).append(level)
    text = ["* element configurations for benches/model_elements.sp, written by measure/model_bench.py"]
    for number, (name, _) in enumerate(configurations):
        text.append(f"* {number} {name}")
    for line, levels in table.items():
        points = [f"-1,{levels[0]}"]
        for number in range(1, len(levels)):
            if levels[number] != levels[number - 1]:
                points.append(f"{number - 0.51:.2f},{levels[number - 1]}")
                points.append(f"{number - 0.49:.2f},{levels[number]}")
        points.append(f"{len(levels) + 10},{levels[-1]}")
        text.append(f"b{line} {line} 0 v = {{vdd}}*pwl(v(element), {', '.join(points)})")
    return "\n".join(text) + "\n"


def deck_text(template, header, netlist, substitutions):
    with open(template) as handle:
        text = handle.read()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    text = text.replace("$ROOT", ROOT)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise MeasureError(f"{template}: a placeholder is left")
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_ngspice(deck, log, minutes=NGSPICE_MINUTES):
    """Runs a deck in batch mode; an exit code, a time-out or an error line is a failure."""
    folder = os.path.dirname(deck)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran over {minutes} minutes")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise MeasureError(f"{deck}: {line.strip()}")
    return text


def echoed(text, name):
    """A value that the deck echoed as 'name value'."""
    found = re.findall(rf"^{name} (\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {len(found)} lines of {name}, wanted 1")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name}: not a number: {found[0]!r}")


def element_parameters(rows, configurations):
    """The model's parameters from the element sweep: currents in A, transresistance in Ohm.

    rows hold, for each configuration in order, the output in V and each half's current in A
    (PMOS sourced into sum, NMOS sunk from it).
    """
    if len(rows) != len(configurations):
        raise MeasureError(f"{len(rows)} element points, wanted {len(configurations)}")
    points = {name: row for (name, _), row in zip(configurations, rows)}
    idle_out = points["idle"][0]
    parameters = {"iv_offset": idle_out - VREF}
    for half, column, sign in (("p", 1, -1.0), ("n", 2, 1.0)):
        idle = points["idle"][column]
        sources = [points[f"{half}_source{k}"][column] - idle for k in range(SOURCES)]
        # a leg's weight on sum, in divider units, from its share of source 0 alone:
        # share = weight / (weight + 16 - units)
        legs = []
        for j in range(LEGS):
            share = (points[f"{half}_leg{j}"][column] - idle) / sources[0]
            if not 0 < share < 1:
                raise MeasureError(f"{half} half: divider leg {j} takes {share} of its source")
            legs.append(share * (16 - 2 ** j) / (1 - share))
        full_current = points[f"{half}_full"][column] - idle
        full_out = points[f"{half}_full"][0] - idle_out
        if full_current <= 0 or min(sources) <= 0:
            raise MeasureError(f"{half} half: a source gives no current")
        resistance = sign * full_out / full_current
        if resistance <= 0:
            raise MeasureError(f"{half} half moves the output the wrong way")
        for k, current in enumerate(sources):
            parameters[f"{half}_source{k}"] = current
        for j, fraction in enumerate(legs):
            parameters[f"{half}_leg{j}"] = fraction
        parameters[f"{half}_half"] = points[f"{half}_half"][column] - idle
        parameters[f"{half}_transresistance"] = resistance
    return parameters


PARAMETER_UNITS = {
    "iv_offset": "V, output with both halves idle, less vref",
    "transresistance": "Ohm, output volts per amp on sum",
    "source": "A, coarse source on sum",
    "leg": "divider units of the leg on sum; on the dump it weighs its drawn units",
    "half": "A, half-unit",
    "comparator_offset": "V, input offset after auto-zero, DC estimate",
    "comparator_noise": "V rms, input-referred, an estimate from .noise",
    "settle_tau": "s, single-pole time constant from the I-V loop's closed-loop bandwidth",
}


def write_parameters(path, parameters, corner):
    lines = [f"# skasegadc model parameters at {corner}, written by measure/model_bench.py from element runs"]
    for name, value in parameters.items():
        unit = next((words for key, words in PARAMETER_UNITS.items() if key in name), "")
        lines.append(f"{name} {value:.9g}")
        if unit:
            lines[-1] += f"  # {unit}"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# The nets of the loops that do not move with the word. A nodeset on a net that does, such
# as vdac or the output stage's gates, or on a resistor string's inner nodes, slows every point.
OPERATING_POINT_NETS = re.compile(
    r"^(vbp|vbpc|vbn|vbnc|vnamp|sum)$"
    r"|^xbias\.(feedback|load|tail|replica_gate)$"
    r"|^xiv\.(pbias|pcascode|ncascode|abn|abp|replica_n|replica_p|source_a|source_b|fold_a|mirror"
    r"|cascode_a|cascode_b)$"
    r"|^xdac_[pn]\.(xsource\d[._]node|segment|half_node|dump_low)$")


def nodesets(path):
    """Nodesets on the nets that do not move with the word, from the idle operating point.

    A sweep point that starts from rest needs gmin stepping; from these it solves directly.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no operating point written")
    lines = []
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            name = name.strip()
            if equals and OPERATING_POINT_NETS.match(name):
                try:
                    lines.append(f".nodeset v({name})={float(value):.9g}")
                except ValueError:
                    raise MeasureError(f"{path}: {line.strip()!r}")
    if len(lines) < 20:
        raise MeasureError(f"{path}: {len(lines)} nets to start from, too few for the loops")
    return "\n".join(lines) + "\n"


def comparator_offset(top_zeroed, output_zeroed, gain):
    """Input offset after auto-zero: the second stage's output there over its gain from the top plate.

    A lower top plate raises second_b over second_a and decides 1, as does vin above the DAC level,
    so the offset is the top plate's distance above the trip point.
    """
    if not gain > 0:
        raise MeasureError("the comparator's output does not move with its top plate")
    if abs(output_zeroed) > 0.05:
        raise MeasureError(f"the second stage stands {output_zeroed} V off balance after auto-zero, "
                           "outside its linear range")
    return -output_zeroed / gain


DECKS = ("model_operating_point", "model_elements", "model_comparator")


def simulate(folder, header, netlist, vdd, decks=DECKS):
    """The model's parameters from element runs at the corner."""
    configurations = element_configurations()
    with open(os.path.join(folder, "elements.inc"), "w") as handle:
        handle.write(element_include(configurations))
    substitutions = {"last_element": len(configurations) - 1, "supply": vdd}
    logs = {}
    for name in decks:
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(os.path.join(ROOT, "benches", f"{name}.sp"), header, netlist,
                                   substitutions))
        logs[name] = run_ngspice(deck, os.path.join(folder, f"{name}.log"))
        if name == "model_operating_point":
            with open(os.path.join(folder, "nodesets.inc"), "w") as handle:
                handle.write(nodesets(os.path.join(folder, "operating_point.txt")))
    rows = [row[1::2] for row in read_columns(os.path.join(folder, "elements.txt"), 6)]
    parameters = element_parameters(rows, configurations)
    text = logs["model_comparator"]
    gain = echoed(text, "comparator_gain")
    parameters["comparator_offset"] = comparator_offset(echoed(text, "top_zeroed"),
                                                        echoed(text, "output_zeroed"), gain)
    parameters["comparator_noise"] = echoed(text, "comparator_output_noise") / gain
    bandwidth = echoed(text, "closed_loop_bandwidth")
    if not bandwidth > 0:
        raise MeasureError("the I-V loop's closed-loop bandwidth is not a frequency")
    parameters["settle_tau"] = 1.0 / (2.0 * numpy.pi * bandwidth)
    return parameters


def run_model(folder, top, bench, plusargs):
    """Compiles a bench around the model with Icarus and runs it in the folder."""
    program = compile_bench(top, bench, folder, MODEL_SECONDS)
    log = os.path.join(folder, f"{top}.log")
    try:
        with open(log, "w") as output:
            ran = subprocess.run(["vvp", "-n", program] + [f"+{key}={value}" for key, value in plusargs.items()],
                                 cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{top} ran over {MODEL_SECONDS} s")
    if ran.returncode != 0 or first_failure_line(log):
        raise MeasureError(f"{top} failed, see {log}")


def read_levels(path):
    levels = [row[0] for row in read_columns(path, 1)]
    if len(levels) != 256:
        raise MeasureError(f"{path}: {len(levels)} levels, wanted 256")
    return numpy.array(levels)


def level_error(model, transistor):
    """Worst distance between the model's levels and the transistor DAC's, in ideal LSB."""
    model = numpy.asarray(model, dtype=float)
    transistor = numpy.asarray(transistor, dtype=float)
    if model.shape != (256,) or transistor.shape != (256,):
        raise MeasureError("level error needs 256 levels of each")
    if not (numpy.all(numpy.isfinite(model)) and numpy.all(numpy.isfinite(transistor))):
        raise MeasureError("a level is not a number")
    error = numpy.abs(model - transistor) / LSB
    return float(error.max()), int(error.argmax())


def sine(folder, path, parameters):
    from measure.spectrum import analyse, read_codes

    run_model(folder, "model_sine", "verif/model_sine.sv",
              {"model_parameters": path, "codes": "model_codes.txt", "points": POINTS,
               "cycles": CYCLES, "amplitude_dbfs": AMPLITUDE_DBFS})
    result = analyse(read_codes(os.path.join(folder, "model_codes.txt"), POINTS), CYCLES)
    print("model: a real-number model with parameters from element runs at this corner")
    print_figure("sndr_db", result["sndr_db"])
    print_figure("enob", result["enob"])
    print_figure("sfdr_db", result["sfdr_db"])
    print_figure("comparator_noise_uv_rms", parameters["comparator_noise"] * 1e6)
    print_figure("settle_tau_ns", parameters["settle_tau"] * 1e9)


def levels(folder, path, parameters):
    transistor = read_sweep_levels(os.path.join(folder, "transistor_levels.txt"))
    run_model(folder, "model_levels", "verif/model_levels.sv",
              {"model_parameters": path, "levels": "model_levels.txt"})
    error, word = level_error(read_levels(os.path.join(folder, "model_levels.txt")), transistor)
    print("model_levels: the model's 256 levels against a separate 256-word transistor sweep")
    print_figure("dac_level_error_max_lsb", error)
    print_figure("dac_level_error_word", word)


# The sine and the level sweep are separate benches, so that a fault aimed at the SNDR reruns
# the short one. Each makes its own parameter file from its own element runs.
RECORDS = {"sine": (sine, DECKS), "levels": (levels, DECKS + ("model_words",))}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in RECORDS:
        raise MeasureError(f"usage: python3 -m measure.model_bench {'|'.join(RECORDS)}")
    record, decks = RECORDS[arguments[0]]
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not (folder and header and netlist and vdd):
        raise MeasureError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for path in (header, netlist, os.path.join(ROOT, "build/dac/select_sweep.inc")):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")

    parameters = simulate(folder, header, netlist, float(vdd), decks)
    path = os.path.join(folder, "model_parameters.txt")
    write_parameters(path, parameters, corner)
    record(folder, path, parameters)


if __name__ == "__main__":
    run_command(main, "model_bench")
