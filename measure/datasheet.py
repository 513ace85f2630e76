import argparse
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy

from measure.adc_codes import BITS, read_codes as read_converter_codes
from measure.adc_schedule import read_schedule
from measure.common import MeasureError, read_columns
from measure.linearity import linearity, read_levels
from measure.results import CORNERS, extracted_cells, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATIONS = ["skasegadc", "skasegadc_dac"]
HALVES = ("dac_p_half", "dac_n_half")
LSB = 3.125e-3
# middle of the word's 50 ps edge, where the bench starts its settling time
STEP_NS = 10.025
SPECTRUM_POINTS = 1024
SPECTRUM_CYCLES = 31
SAMPLE_RATE = 1e6
FIGURE_SIZE = (8, 5)
DPI = 100

SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (.+) of (\d+) samples$")
# a row's `at` settings at a corner, such as "slow_hot vdd=1.98"
CROSSING = re.compile(r"^(\w+)((?: \w+=[-+.\w]+)+)$")
INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)\"?", re.IGNORECASE)
COUNTS = ["no", "one", "two", "three", "four", "five"]


def need(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    return path


def load_toml(path):
    with open(need(path), "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}")


def envelope(curves):
    """Least and greatest value at each point over several curves of equal length."""
    curves = [numpy.asarray(curve, dtype=float) for curve in curves]
    if not curves:
        raise MeasureError("no curves for an envelope")
    if any(curve.shape != curves[0].shape for curve in curves):
        raise MeasureError("curves of unequal length")
    stack = numpy.vstack(curves)
    return stack.min(axis=0), stack.max(axis=0)


# characteristics table

def group_values(values, path):
    """Each row's figures by corner, by mismatch sample and as statistics over samples."""
    groups = {}
    for value in values:
        group = groups.setdefault(value["row"], {"unit": value["unit"], "corners": {}, "samples": [],
                                                 "statistics": [], "crossings": []})
        where, number = value["where"], float(value["value"])
        sample, statistic, crossing = SAMPLE.match(where), STATISTIC.match(where), CROSSING.match(where)
        if where in CORNERS:
            group["corners"][where] = number
        elif sample and sample.group(1) in CORNERS:
            group["samples"].append((sample.group(1), number))
        elif statistic and statistic.group(1) in CORNERS:
            group["statistics"].append((statistic.group(1), statistic.group(2), int(statistic.group(3)), number))
        elif crossing and crossing.group(1) in CORNERS:
            settings = ", ".join(crossing.group(2).split())
            group["crossings"].append((f"{crossing.group(1)} with {settings}", number))
        else:
            raise MeasureError(f"{path}: {value['row']} has an unknown place {where!r}")
    return groups


def number(value):
    return f"{value:.4g}"


def corner_list(corners):
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]


def span(row, group):
    """Min, typical and max cells of a row, and what they are taken over."""
    wanted = row.get("corners", CORNERS)
    if group is None:
        if row.get("samples"):
            over = f"{row['samples']} mismatch samples at {corner_list(wanted)}"
        elif row["name"].startswith("logic_"):
            over = "one run, no process corner"
        elif len(wanted) == 1:
            over = f"{wanted[0]} corner only"
        else:
            over = f"{COUNTS[len(wanted)]} corners"
        return ["not measured"] * 3, over
    if group["crossings"]:
        if group["corners"] or group["samples"] or group["statistics"]:
            raise MeasureError(f"{row['name']} mixes its crossings with other figures")
        figures = [value for _, value in group["crossings"]]
        typical = number(figures[0]) if len(figures) == 1 else "not measured"
        over = corner_list([place for place, _ in group["crossings"]])
        return [number(min(figures)), typical, number(max(figures))], over
    if group["samples"]:
        if group["corners"] or group["statistics"]:
            raise MeasureError(f"{row['name']} mixes mismatch samples with other figures")
        figures = [value for _, value in group["samples"]]
        places = sorted({corner for corner, _ in group["samples"]}, key=CORNERS.index)
        over = f"{len(figures)} mismatch samples at {corner_list(places)}, their mean as typical"
        return [number(min(figures)), number(sum(figures) / len(figures)), number(max(figures))], over
    if group["statistics"]:
        if group["corners"] or len(group["statistics"]) != 1:
            raise MeasureError(f"{row['name']} has more than one statistic over samples")
        corner, statistic, count, value = group["statistics"][0]
        return [number(value)] * 3, f"{statistic} of {count} mismatch samples at {corner}"
    measured = [corner for corner in CORNERS if corner in group["corners"]]
    figures = [group["corners"][corner] for corner in measured]
    typical = number(group["corners"]["typical"]) if "typical" in group["corners"] else "not measured"
    missing = [corner for corner in wanted if corner not in group["corners"]]
    if row["name"].startswith("logic_") and measured == ["typical"]:
        over = "one run, no process corner"
    elif len(measured) == 1 and not missing:
        over = f"{measured[0]} corner only"
    elif not missing:
        over = f"{COUNTS[len(measured)]} corners"
    else:
        over = f"{corner_list(measured)} (not measured at {corner_list(missing)})"
    return [number(min(figures)), typical, number(max(figures))], over


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "no limit"
    if row.get("statistic"):
        text += f" for the {row['statistic']} of {row['samples']} samples"
    elif row.get("samples") and text != "no limit":
        text += f" in each of {row['samples']} samples"
    return text + " (stretch)" if row.get("stretch") else text


def instantiated_cells(deck, seen=None):
    """Subcircuits that a deck instantiates, through the project's cells that it includes."""
    seen = set() if seen is None else seen
    seen.add(os.path.abspath(deck))
    with open(need(deck)) as handle:
        lines = []
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    cells = set()
    for line in lines:
        include = INCLUDE.match(line)
        if include:
            path = include.group(1).replace("$ROOT/", "")
            if path.startswith("cells/"):
                path = os.path.join(ROOT, path)
                if os.path.abspath(path) not in seen:
                    cells |= instantiated_cells(path, seen)
        elif line[:1].lower() == "x":
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 2:
                cells.add(words[-1].lower())
    return cells


def netlist_source(configuration_name, configuration, row):
    bench = row["figure"].split(".")[0]
    drawn = set(configuration["drawn"]) & set(HALVES)
    if bench == "model":
        return "real-number model"
    if bench == "model_levels":
        return "real-number model against a transistor sweep" + (", DAC halves extracted" if drawn else "")
    if row["name"].startswith("logic_"):
        return "logic flow, routed sky130_fd_sc_hd" if bench == "logic_flow" else "logic simulation"
    benches = {entry["name"]: entry for entry in configuration["data"].get("bench", [])}
    if bench not in benches or "deck" not in benches[bench]:
        raise MeasureError(f"{configuration['path']}: no deck for bench {bench} of row {row['name']}")
    cells = instantiated_cells(os.path.join(ROOT, benches[bench]["deck"]))
    text = "schematic, DAC halves extracted" if cells & drawn else "schematic"
    if row["name"].startswith("comparator_noise"):
        text += ", estimate from .noise"
    return text


def characteristics(run_folder, run_name):
    """One entry for every [[spec]] row of the limits files and of the project's configurations,
    with its figures from values.csv."""
    entries = []
    for name in CONFIGURATIONS:
        limits_path = os.path.join(ROOT, "signoff", f"{name}.limits.toml")
        limits = load_toml(limits_path)
        for row in limits.get("spec", []):
            for key in ("name", "figure", "about"):
                if key not in row:
                    raise MeasureError(f"{limits_path}: a [[spec]] row has no {key}")
        path = os.path.join(ROOT, "signoff", f"{name}.toml")
        configuration = {"path": path, "data": load_toml(path), "drawn": extracted_cells(path)[0]}
        for row in configuration["data"].get("spec", []):
            for key in ("name", "figure", "about"):
                if key not in row:
                    raise MeasureError(f"{path}: a [[spec]] row has no {key}")
        values_path = os.path.join(run_folder, name, "spec", "values.csv")
        groups = group_values(read_values(values_path), values_path)
        for row in limits.get("spec", []) + configuration["data"].get("spec", []):
            group = groups.get(row["name"])
            cells, over = span(row, group)
            unit = row.get("unit") or (group["unit"] if group else "")
            entries.append({
                "about": row["about"],
                "min": cells[0],
                "typical": cells[1],
                "max": cells[2],
                "over": over,
                "limit": limit_text(row),
                "unit": unit or "count",
                "source": netlist_source(name, configuration, row),
                "run": run_name,
            })
    return entries


def rst_text(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def write_characteristics(path, entries, run_folder, run_name):
    columns = [("Parameter", "about"), ("Min", "min"), ("Typical", "typical"), ("Max", "max"),
               ("Over", "over"), ("Limit", "limit"), ("Unit", "unit"), ("From", "source"), ("Run", "run")]
    lines = [f'.. written by measure/datasheet.py from the sign-off run "{run_name}" in {run_folder}',
             "",
             ".. list-table:: Electrical characteristics",
             "   :header-rows: 1",
             "   :widths: 30 7 7 7 14 10 5 12 8",
             ""]
    for cells in [[title for title, _ in columns]] + [[entry[key] for _, key in columns] for entry in entries]:
        lines.append(f"   * - {rst_text(cells[0])}")
        lines += [f"     - {rst_text(cell)}" for cell in cells[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# inputs of the plots

def spec_rows():
    rows = {}
    for name in CONFIGURATIONS:
        for row in load_toml(os.path.join(ROOT, "signoff", f"{name}.limits.toml")).get("spec", []):
            rows.setdefault(row["name"], row)
    return rows


def limit_of(rows, name, key):
    if key not in rows.get(name, {}):
        raise MeasureError(f"signoff/*.limits.toml: row {name} has no {key}")
    return rows[name][key]


def dac_linearity_data(spec_folder, samples):
    folder = os.path.join(spec_folder, "dac_linearity")
    typical = linearity(read_levels(os.path.join(folder, "typical", "dac_levels.txt")))
    spread = [linearity(read_levels(os.path.join(folder, f"typical_sample_{index}", "dac_levels.txt")))
              for index in range(1, samples + 1)]
    return {"typical": typical, "dnl": envelope([result["dnl"] for result in spread]),
            "inl": envelope([result["inl"] for result in spread]), "samples": samples}


def dac_step_data(spec_folder):
    path = os.path.join(spec_folder, "dac_step", "typical", "dac_step_wave.txt")
    rows = numpy.array(read_columns(path, 4))
    level = rows[:, 3]
    if numpy.ptp(level) > 1e-9:
        raise MeasureError(f"{path}: the DC level column is not constant")
    return {"time_ns": rows[:, 0] * 1e9, "out": rows[:, 1], "level": float(level[0])}


def logic_high(configuration_path):
    """The logic level that the adc_dc bench's own post script reads the codes with."""
    benches = load_toml(configuration_path).get("bench", [])
    post = next((bench.get("post", "") for bench in benches if bench.get("name") == "adc_dc"), "")
    words = post.split()
    try:
        return float(words[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{configuration_path}: the adc_dc bench has no post line ending in the logic level")


def adc_code_errors(spec_folder, schedule_path, high):
    """Signed code error at each quiet code-centre input, by corner."""
    schedule = read_schedule(need(schedule_path))
    errors = {}
    for corner in CORNERS:
        path = os.path.join(spec_folder, "adc_dc", corner, "adc_dc_codes.txt")
        codes = read_converter_codes(read_columns(path, 2 + BITS), high)
        if len(codes) < len(schedule):
            raise MeasureError(f"{path}: {len(codes)} valid codes, wanted {len(schedule)}")
        errors[corner] = [(code, result - code) for (code, supply), result in zip(schedule, codes)
                          if supply == "quiet"]
    return errors


def model_spectrum_data(spec_folder):
    path = os.path.join(spec_folder, "model", "typical", "model_codes.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (a run without the model bench needs --without-model-spectrum)")
    try:
        from measure.spectrum import analyse, read_codes
    except ImportError as error:
        raise MeasureError(f"measure/spectrum.py: {error}")
    result = analyse(read_codes(path, SPECTRUM_POINTS), SPECTRUM_CYCLES)
    bins = numpy.asarray(result["bins_dbfs"], dtype=float)
    if bins.shape != (SPECTRUM_POINTS // 2 + 1,):
        raise MeasureError(f"{path}: {bins.size} spectrum bins, wanted {SPECTRUM_POINTS // 2 + 1}")
    return {"bins": bins, "sndr_db": result["sndr_db"], "enob": result["enob"], "sfdr_db": result["sfdr_db"]}


# plots

def limit_lines(axes, limit):
    axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)


def plot_dac_linearity(path, data, dnl_limit, inl_limit):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    codes = numpy.arange(data["typical"]["inl"].size)
    spread = f"{data['samples']} mismatch samples, least and greatest"
    top.fill_between(codes[1:], *data["dnl"], color="tab:blue", alpha=0.25, linewidth=0, label=spread)
    top.plot(codes[1:], data["typical"]["dnl"], color="tab:blue", linewidth=1, label="typical")
    limit_lines(top, dnl_limit)
    top.set_ylabel("DNL (LSB)")
    top.legend(loc="lower right", fontsize="small", ncol=3)
    bottom.fill_between(codes, *data["inl"], color="tab:orange", alpha=0.25, linewidth=0, label=spread)
    bottom.plot(codes, data["typical"]["inl"], color="tab:orange", linewidth=1, label="typical")
    limit_lines(bottom, inl_limit)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("DAC word")
    bottom.set_xlim(0, codes[-1])
    bottom.legend(loc="lower right", fontsize="small", ncol=3)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)


def plot_dac_step(path, data, settle_limit_ns):
    figure, (whole, detail) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE)
    level = data["level"]
    for axes in (whole, detail):
        axes.axhspan(level - LSB / 2, level + LSB / 2, color="tab:green", alpha=0.2,
                     label=f"DC level {level:.4f} V \u00b1 0.5 LSB")
        axes.axhline(level, color="tab:green", linewidth=0.8)
        axes.axvline(STEP_NS + settle_limit_ns, color="grey", linestyle="--", linewidth=0.8,
                     label=f"{settle_limit_ns:g} ns after the step")
        axes.plot(data["time_ns"], data["out"], color="tab:blue", linewidth=1, label="out")
        axes.set_xlabel("Time (ns)")
        axes.set_ylabel("Output (V)")
        axes.grid(alpha=0.3)
    whole.set_xlim(0, data["time_ns"][-1])
    whole.legend(loc="lower right", fontsize="small")
    detail.set_xlim(STEP_NS, data["time_ns"][-1])
    detail.set_ylim(level - 8 * LSB, level + 8 * LSB)
    save(figure, path)


def plot_adc_code_error(path, errors, limit):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    inputs = sorted({code for pairs in errors.values() for code, _ in pairs})
    width = 0.7 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        offset = (index - (len(CORNERS) - 1) / 2) * width
        positions = [inputs.index(code) + offset for code, _ in errors[corner]]
        axes.plot(positions, [error for _, error in errors[corner]], "o", label=corner)
    limit_lines(axes, limit)
    axes.set_xticks(range(len(inputs)), [str(code) for code in inputs])
    axes.set_xlabel("Code-centre input (code)")
    axes.set_ylabel("Code error (LSB)")
    axes.set_ylim(-limit - 1, limit + 1)
    axes.set_yticks(range(-int(limit) - 1, int(limit) + 2))
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="upper right", fontsize="small", ncol=3)
    save(figure, path)


def plot_model_spectrum(path, data):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    frequency_khz = numpy.arange(data["bins"].size) * SAMPLE_RATE / SPECTRUM_POINTS / 1e3
    axes.plot(frequency_khz, data["bins"], color="tab:blue", linewidth=0.8)
    axes.text(0.98, 0.95, f"SNDR {data['sndr_db']:.1f} dB\nENOB {data['enob']:.2f} bits\nSFDR {data['sfdr_db']:.1f} dB",
              transform=axes.transAxes, ha="right", va="top", fontsize="small",
              bbox={"facecolor": "white", "edgecolor": "grey"})
    axes.set_xlim(0, frequency_khz[-1])
    axes.set_ylim(max(float(data["bins"].min()) - 10, -140), 5)
    axes.set_xlabel("Frequency at 1 MS/s (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.grid(alpha=0.3)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.datasheet",
        description="Writes the datasheet's plots and its table of electrical characteristics from one "
                    "sign-off run. Any missing or unreadable input stops it.")
    parser.add_argument("run_folder", help="folder of the run, holding skasegadc/ and skasegadc_dac/")
    parser.add_argument("output_folder", help="folder for datasheet_characteristics.rst and plots/")
    parser.add_argument("--run", required=True, help="name of the run, printed in the table")
    parser.add_argument("--without-model-spectrum", action="store_true",
                        help="leave out plots/model_spectrum.png, for a run made before the model bench "
                             "existed. Without it, the run must hold spec/model/typical/model_codes.txt.")
    options = parser.parse_args(arguments)

    spec_folder = os.path.join(options.run_folder, "skasegadc", "spec")
    rows = spec_rows()
    entries = characteristics(options.run_folder, options.run)
    linearity_data = dac_linearity_data(spec_folder, limit_of(rows, "dac_dnl", "samples"))
    step = dac_step_data(spec_folder)
    high = logic_high(os.path.join(ROOT, "signoff", "skasegadc.toml"))
    errors = adc_code_errors(spec_folder, os.path.join(ROOT, "benches", "adc_dc_schedule.txt"), high)
    spectrum = None if options.without_model_spectrum else model_spectrum_data(spec_folder)

    plots = os.path.join(options.output_folder, "plots")
    os.makedirs(plots, exist_ok=True)
    plot_dac_linearity(os.path.join(plots, "dac_linearity.png"), linearity_data,
                       limit_of(rows, "dac_dnl", "max"), limit_of(rows, "dac_inl", "max"))
    plot_dac_step(os.path.join(plots, "dac_step.png"), step, limit_of(rows, "dac_settling", "max"))
    plot_adc_code_error(os.path.join(plots, "adc_code_error.png"), errors, limit_of(rows, "adc_dc", "max"))
    if spectrum is not None:
        plot_model_spectrum(os.path.join(plots, "model_spectrum.png"), spectrum)
    write_characteristics(os.path.join(options.output_folder, "datasheet_characteristics.rst"),
                          entries, options.run_folder, options.run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
