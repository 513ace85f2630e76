from measure.common import MeasureError, run_command

LSB = 3.125e-3
LOW_END = 0.5
PERIOD = 31.25e-9
CYCLES = 32
# Reset lasts long enough for the bias to settle after the DAC's switches first close.
RESET_CYCLES = 80
EDGE = 1e-9
ADVANCE = 3e-9
RIPPLE = 0.015

# conversion 0 starts at the first rising clock edge after reset, which comes at (n + 0.5) periods
START = (RESET_CYCLES + 0.5) * PERIOD
CONVERSION = CYCLES * PERIOD


def read_schedule(path):
    schedule = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#")[0].split()
            if not line:
                continue
            if len(line) != 3:
                raise MeasureError(f"{path}:{number}: wanted conversion, code and supply")
            try:
                conversion, code = int(line[0]), int(line[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: conversion and code must be whole numbers")
            if conversion != len(schedule):
                raise MeasureError(f"{path}:{number}: conversion {conversion} out of order")
            if not 0 <= code <= 255:
                raise MeasureError(f"{path}:{number}: code {code} out of range")
            supply = line[2]
            if supply != "quiet":
                edge, _, point = supply.partition(":")
                if edge not in ("rise", "fall") or point not in ("az", "low", "high"):
                    raise MeasureError(f"{path}:{number}: supply {supply!r} not understood")
            schedule.append((code, supply))
    if not schedule:
        raise MeasureError(f"{path}: no conversions")
    return schedule


def input_volts(code):
    return LOW_END + code * LSB


def strobe_time(conversion, trial):
    """Strobe of trial k (0 is the MSB) rises at the falling edge in cycle 10 + 3k."""
    return START + conversion * CONVERSION + (10.5 + 3 * trial) * PERIOD


def trial_at_threshold(code, side):
    """The trial whose level is the threshold half an LSB below (low) or above (high) the code."""
    if side == "low":
        if code == 0:
            raise MeasureError("code 0 has no threshold below it")
        bit = (code & -code).bit_length() - 1
    else:
        if code == 255:
            raise MeasureError("code 255 has no threshold above it")
        bit = ((~code) & (code + 1)).bit_length() - 1
    return 7 - bit


def point_time(conversion, code, point):
    if point == "az":
        return START + conversion * CONVERSION + 7.5 * PERIOD - ADVANCE
    return strobe_time(conversion, trial_at_threshold(code, point)) - ADVANCE


def supply_events(schedule):
    """Times and levels (+1, 0, -1 times the ripple) of every step of the supply."""
    events = []
    level = 0
    for conversion, (code, supply) in enumerate(schedule):
        begin = START + conversion * CONVERSION
        end = begin + CONVERSION
        if supply == "quiet":
            if level != 0:
                events.append((begin, 0))
                level = 0
            continue
        edge, _, point = supply.partition(":")
        rising = point_time(conversion, code, point) + (0.0 if edge == "rise" else CONVERSION / 2)

        def level_at(time):
            return 1 if ((time - rising) % CONVERSION) < CONVERSION / 2 else -1

        first = level_at(begin + 2 * EDGE)
        if first != level:
            events.append((begin, first))
            level = first
        steps = sorted({rising + shift * CONVERSION / 2 for shift in range(-3, 4)})
        for time in steps:
            if begin + 2 * EDGE < time < end - 2 * EDGE:
                new = level_at(time + EDGE)
                if new != level:
                    events.append((time, new))
                    level = new
    return events


def pwl(points):
    def text(value):
        return value if isinstance(value, str) else f"{value:.9g}"
    return " ".join(f"{time * 1e9:.4f}n {text(value)}" for time, value in points)


def stimulus(schedule):
    inputs = [(0.0, input_volts(schedule[0][0]))]
    for conversion in range(1, len(schedule)):
        # the input moves in cycle 12 of the conversion before, long after its sample
        change = START + (conversion - 1) * CONVERSION + 12 * PERIOD
        inputs.append((change, input_volts(schedule[conversion - 1][0])))
        inputs.append((change + 2e-9, input_volts(schedule[conversion][0])))

    supply = [(0.0, "{vdd}")]
    for time, level in supply_events(schedule):
        before = {1: "{vdd+%g}" % RIPPLE, 0: "{vdd}", -1: "{vdd-%g}" % RIPPLE}
        previous = supply[-1][1]
        supply.append((time - EDGE / 2, previous))
        supply.append((time + EDGE / 2, before[level]))

    release = RESET_CYCLES * PERIOD
    quiet = [conversion for conversion, (_, supply) in enumerate(schedule) if supply == "quiet"]
    if quiet != list(range(len(quiet))):
        raise MeasureError("the quiet conversions must come first, for the power figure")
    lines = [
        "* input, supply and reset of adc_dc, generated by measure/adc_schedule.py from benches/adc_dc_schedule.txt",
        f"vinput input_source 0 pwl({pwl(inputs)})",
        f"vsupply vdd 0 pwl({pwl(supply)})",
        f"vreset reset_analog 0 pwl(0 0 {release * 1e9:.4f}n 0 {release * 1e9 + 0.2:.4f}n {{vdd}})",
        f".csparam quiet_start = {START:.6e}",
        f".csparam quiet_stop = {START + len(quiet) * CONVERSION:.6e}",
        f".csparam stop_time = {START + len(schedule) * CONVERSION + 2 * PERIOD:.6e}",
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: python3 -m measure.adc_schedule SCHEDULE OUTPUT")
    text = stimulus(read_schedule(arguments[0]))
    with open(arguments[1], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    run_command(main, "adc_schedule")
