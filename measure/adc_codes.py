from measure.adc_schedule import read_schedule
from measure.common import MeasureError, print_figure, read_columns, run_command, run_path

BITS = 8


def crossings(times, values, threshold):
    """Times of the rising and the falling crossings of a threshold."""
    rising, falling = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1] >= threshold, values[index] >= threshold
        if after and not before:
            rising.append(times[index])
        elif before and not after:
            falling.append(times[index])
    return rising, falling


def read_codes(rows, high):
    """The code on d in the middle of every valid pulse; rows are time, valid, d7 .. d0."""
    times = [row[0] for row in rows]
    valid = [row[1] for row in rows]
    threshold = high / 2
    rising, falling = crossings(times, valid, threshold)
    codes = []
    for start in rising:
        ends = [time for time in falling if time > start]
        if not ends:
            break
        middle = (start + ends[0]) / 2
        row = min(rows, key=lambda candidate: abs(candidate[0] - middle))
        code = 0
        for bit in row[2:2 + BITS]:
            code = (code << 1) | (1 if bit >= threshold else 0)
        codes.append(code)
    return codes


def code_figures(schedule, codes):
    if len(codes) < len(schedule):
        raise MeasureError(f"{len(codes)} valid codes, wanted {len(schedule)}")
    quiet = {}
    errors = []
    moves = []
    for (code, supply), result in zip(schedule, codes):
        if supply == "quiet":
            errors.append(abs(result - code))
            quiet.setdefault(code, result)
    for (code, supply), result in zip(schedule, codes):
        if supply != "quiet":
            if code not in quiet:
                raise MeasureError(f"code {code} has a ripple conversion but no quiet one")
            moves.append(abs(result - quiet[code]))
    if not errors:
        raise MeasureError("no quiet conversion")
    return {
        "code_error_max_lsb": max(errors),
        "code_move_max_lsb": max(moves) if moves else None,
        "first_code_error_lsb": abs(codes[0] - schedule[0][0]),
    }


def main(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: python3 -m measure.adc_codes SCHEDULE DATA LOGIC_HIGH_VOLTS")
    schedule = read_schedule(arguments[0])
    rows = read_columns(run_path(arguments[1]), 2 + BITS)
    codes = read_codes(rows, float(arguments[2]))
    figures = code_figures(schedule, codes)
    for conversion, ((code, supply), result) in enumerate(zip(schedule, codes)):
        print(f"conversion {conversion}: input code {code}, supply {supply}, code {result}, "
              f"error {result - code:+d}")
    for name, value in figures.items():
        if value is not None:
            print_figure(name, value)


if __name__ == "__main__":
    run_command(main, "adc_codes", (MeasureError, ValueError))
