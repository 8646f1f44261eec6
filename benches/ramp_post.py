import math
import os
import sys

# BLAS would start a thread for every core to fit 201 points, and signoff
# runs many of these scripts side by side, so one thread is asked for.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

CROSSING_ABOVE_HALF = 0.03  # V above VDD/2
FIT_SPAN = 1e-6  # s
SETTLE_BAND = 1e-3  # V
TAIL = 200e-9  # s at the end of the record
UNSETTLED_NS = 10000.0
STEP_RANGE = (5e-3, 20e-3)  # V, rise of RAMP_IN taken as a step
PLATEAU_MIN = 1e-6  # s
RING_BAND = 0.1  # of the input step
FINAL_SHARE = 0.2  # of the window after a step

COLUMNS = {
    "ramp": ["time", "v(ramp_in)", "v(ramp)", "v(rst)", "v(vdd)", "idd"],
    "ramp_step": ["time", "v(ramp_in)", "v(ramp)", "v(vdd)"],
}


class Failed(Exception):
    pass


# READING
def load(path, names):
    try:
        with open(path) as data:
            lines = data.read().splitlines()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise Failed(f"{path} is empty")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise Failed(f"{path} has no column {', '.join(missing)} in its first line")

    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 10:
        raise Failed(f"{path} holds only {len(rows)} rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise Failed(f"{path} line {first_garbled(lines, len(header))} does not hold {len(header)} finite values")

    columns = {name: table[:, header.index(name)] for name in names}
    if np.any(np.diff(columns["time"]) < 0):
        raise Failed(f"{path} has time running backwards")
    return columns


def first_garbled(lines, width):
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return number
        if fields and (len(values) != width or not all(math.isfinite(value) for value in values)):
            return number
    return len(lines)


# WAVEFORM HELPERS
def crossing(time, values, level, start, stop):
    """First time in [start, stop] that values rise through level, or None"""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        low, high = values[index], values[index + 1]
        if low < level <= high:
            return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    return None


def segment(time, values, start, stop):
    """Samples in [start, stop] with both ends interpolated"""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def mean(time, values, start, stop):
    times, samples = segment(time, values, start, stop)
    return np.sum(np.diff(times) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


def slope(time, values, centre):
    times = np.linspace(centre - FIT_SPAN / 2, centre + FIT_SPAN / 2, 201)
    return np.polyfit(times - centre, np.interp(times, time, values), 1)[0]


# RAMP
def ramp(path):
    data = load(path, COLUMNS["ramp"])
    time, ramp_in, ramp_out, reset = data["time"], data["v(ramp_in)"], data["v(ramp)"], data["v(rst)"]
    vdd = float(np.median(data["v(vdd)"]))

    top = int(np.argmax(ramp_in))
    floor = np.nonzero(ramp_in[:top] <= 1e-6 * vdd)[0]
    if top == 0 or len(floor) == 0:
        raise Failed(f"{path} holds no rise of RAMP_IN from 0 V")
    start, fall = time[floor[-1]], time[top]
    period = fall - start
    asserted = np.nonzero((time >= fall) & (reset >= 0.999 * vdd))[0]
    if len(asserted) == 0 or asserted[-1] == len(time) - 1:
        raise Failed(f"{path} holds no reset after the ramp")
    release = time[asserted[-1]]
    figures = {}

    # Slope and offset at the crossing
    level = vdd / 2 + CROSSING_ABOVE_HALF
    centre = crossing(time, ramp_out, level, start, fall)
    if centre is None or centre - FIT_SPAN / 2 < start or centre + FIT_SPAN / 2 > fall:
        print(f"RAMP does not pass {level:.3f} V well inside the ramp, so slope_err_pct and offset_mv are not printed")
    else:
        figures["slope_err_pct"] = 100 * (slope(time, ramp_out, centre) / slope(time, ramp_in, centre) - 1)
        figures["offset_mv"] = 1e3 * (level - np.interp(centre, time, ramp_in))

    # End-point linearity
    first, last = start + 0.1 * period, start + 0.9 * period
    times, samples = segment(time, ramp_out, first, last)
    line = samples[0] + (samples[-1] - samples[0]) * (times - first) / (last - first)
    figures["inl_pct"] = 100 * np.max(np.abs(samples - line)) / vdd

    # Release and settling
    # The record runs 1 us past the release. A RAMP that strays from its
    # level at release in the last 200 ns is still moving and gets the
    # failure value, while a kick from the switch opening has time to die
    # away. A RAMP that never falls through VDD/2 gets it too, because it
    # sits at its release level throughout.
    released = np.interp(release, time, ramp_out)
    figures["release_mv"] = 1e3 * released
    away = np.abs(ramp_out - released) - SETTLE_BAND
    after = time >= fall
    tail = time >= time[-1] - TAIL
    if not np.any(ramp_out[after] < vdd / 2) or np.any(away[tail] > 0):
        print(f"RAMP is not held within {SETTLE_BAND * 1e3:g} mV of its level at release")
        figures["settle_ns"] = UNSETTLED_NS
    else:
        outside = np.nonzero(after & (time <= release) & (away > 0))[0]
        if len(outside) == 0:
            settled = fall
        else:
            index = outside[-1]
            share = away[index] / (away[index] - away[index + 1])
            settled = time[index] + share * (time[index + 1] - time[index])
        figures["settle_ns"] = (settled - fall) * 1e9

    figures["idd_ua"] = 1e6 * mean(time, data["idd"], start, release)
    return figures


# STEPS
def plateaus(time, values):
    """Runs of one value that last PLATEAU_MIN or more, as first index, last index and value"""
    found = []
    first = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or abs(values[index] - values[first]) > 1e-7:
            if time[index - 1] - time[first] >= PLATEAU_MIN:
                found.append((first, index - 1, values[first]))
            first = index
    return found


def crossings(deviation, band):
    """Swings from beyond one side of the band to beyond the other, starting below it"""
    side, count = -1, 0
    for value in deviation:
        if (value > band and side < 0) or (value < -band and side > 0):
            side, count = -side, count + 1
    return count


def ramp_step(path):
    data = load(path, COLUMNS["ramp_step"])
    time, ramp_in, ramp_out = data["time"], data["v(ramp_in)"], data["v(ramp)"]
    vdd = float(np.median(data["v(vdd)"]))
    figures = {}
    worst_overshoot, worst_ring = None, None

    # Overshoot and the ringing band are taken against the step of RAMP_IN,
    # so an output that barely moves cannot divide by nearly zero.
    found = plateaus(time, ramp_in)
    for before, after in zip(found, found[1:]):
        step = after[2] - before[2]
        if not STEP_RANGE[0] < step < STEP_RANGE[1]:
            continue
        name = str(round(100 * before[2] / vdd))
        start, stop = time[before[1]], time[after[1]]
        window = (time >= start) & (time <= stop)
        final = mean(time, ramp_out, stop - FINAL_SHARE * (stop - start), stop)
        overshoot = 100 * (np.max(ramp_out[window]) - final) / step
        ring = max(crossings(ramp_out[window] - final, RING_BAND * step) - 1, 0)
        figures[f"overshoot_pct_{name}"] = overshoot
        figures[f"ring_{name}"] = ring
        worst_overshoot = overshoot if worst_overshoot is None else max(worst_overshoot, overshoot)
        worst_ring = ring if worst_ring is None else max(worst_ring, ring)
    if worst_ring is None:
        raise Failed(f"{path} holds no step of RAMP_IN between {STEP_RANGE[0] * 1e3:g} and {STEP_RANGE[1] * 1e3:g} mV")
    figures["overshoot_pct"] = worst_overshoot
    figures["ring"] = worst_ring
    return figures


BENCHES = {"ramp": ramp, "ramp_step": ramp_step}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: ramp_post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        figures = BENCHES[bench](path)
    except Failed as error:
        print(f"ramp_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text.removeprefix('-') if float(text) == 0 else text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
