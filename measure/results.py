import csv
import os
import tomllib

from measure.common import MeasureError, run_command

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def load(configuration):
    with open(configuration, "rb") as handle:
        return tomllib.load(handle)


def rows_of(configuration):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    data = load(configuration)
    rows = {}
    included = data.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        rows.update(rows_of(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def extracted_cells(configuration):
    """The cells that a configuration simulates from their drawn layout, and those from their schematics."""
    data = load(configuration)
    library = data.get("library", {})
    own = {cell["name"]: cell for cell in data.get("cell", [])}
    drawn, schematic = [], []
    for name in library.get("cells", []):
        layout = own.get(name, {}).get("layout", library.get("layout", ""))
        (drawn if layout else schematic).append(name)
    return drawn, schematic


def netlist_sentence(configuration):
    drawn, schematic = extracted_cells(configuration)
    if not drawn:
        return "Every block is simulated from its schematic."
    text = f"Extracted from the drawn layout: {', '.join(drawn)}."
    if schematic:
        text += (f" From the schematic: {', '.join(schematic)}. signoff's Netlist column reads"
                 " 'schematic' for a run in which any block is a schematic.")
    return text


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "printed"
    if row.get("samples"):
        text += f", {row['samples']} samples" + (f" ({row['statistic']})" if row.get("statistic") else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def read_values(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table of row, where, value, unit, netlist")
        values = list(reader)
    if not values:
        raise MeasureError(f"{path}: no values")
    for value in values:
        try:
            float(value["value"])
        except ValueError:
            raise MeasureError(f"{path}: {value['row']} at {value['where']} is not a number: {value['value']!r}")
    return values


def table(configuration, values):
    rows = rows_of(configuration)
    figures = {}
    for value in values:
        entry = figures.setdefault(value["row"], {"unit": value["unit"], "netlist": set(), "where": {}, "other": []})
        entry["netlist"].add(value["netlist"])
        if value["where"] in CORNERS:
            entry["where"][value["where"]] = float(value["value"])
        else:
            entry["other"].append((value["where"], float(value["value"])))
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Other | Unit | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name, entry in figures.items():
        cells = [f"{entry['where'][corner]:.4g}" if corner in entry["where"] else "" for corner in CORNERS]
        other = ", ".join(f"{where} {value:.4g}" for where, value in entry["other"])
        limit = limit_text(rows[name]) if name in rows else ""
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) +
                     f" | {other} | {entry['unit']} | {', '.join(sorted(entry['netlist']))} |")
    return lines


def main(arguments):
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        raise MeasureError("usage: python3 -m measure.results RECORD CONFIGURATION RUN_FOLDER [CONFIGURATION RUN_FOLDER ...]")
    lines = ["<!-- written by measure/results.py from the values that signoff wrote in each run folder -->"]
    for configuration, folder in zip(arguments[1::2], arguments[2::2]):
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        lines += ["", f"Rows of {configuration}. {netlist_sentence(configuration)}", ""]
        lines += table(configuration, values)
    with open(arguments[0], "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    run_command(main, "results")
