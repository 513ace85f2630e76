import os
import sys


class MeasureError(Exception):
    pass


def run_path(name):
    """A file named on the command line, looked up in the run folder when signoff gives one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def read_columns(path, columns):
    """Rows of at least `columns` numbers; any other line is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
            if len(values) < columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, wanted {columns}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def run_command(main, name, errors=(MeasureError,)):
    """Runs main on the command line's arguments; a measurement error exits 1 with its message."""
    try:
        main(sys.argv[1:])
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
