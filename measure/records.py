import os
import re
import subprocess

from measure.common import MeasureError

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(path):
    """The `name = number` lines that a bench and its post script print into a run log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def simulate(arguments, log_path):
    """Runs `signoff sim` with the arguments, its output into log_path; returns its exit code."""
    os.makedirs(os.path.dirname(log_path), exist_ok=True)
    with open(log_path, "w") as log:
        return subprocess.run(["signoff", "sim", *arguments], stdout=log, stderr=subprocess.STDOUT).returncode


def signoff_lines(log_path):
    """The lines of a `signoff sim` log that give a bench's figures or a row's result."""
    if not os.path.isfile(log_path):
        return []
    with open(log_path, errors="replace") as handle:
        return [line.rstrip() for line in handle if line.strip()]
