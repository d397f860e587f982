#!/usr/bin/env python3
"""WACOR bench figures"""

import math
import os
import sys
from pathlib import Path

WINDOW_LOW = 0.665
WINDOW_HIGH = 0.735
PERIODS = 10


class MeasureError(Exception):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"the data have no column {name}") from None


def crossings(time, values, level, rising=True, after=-math.inf):
    """Times at which the signal crosses level in one direction, interpolated, after a given time."""
    found = []
    for index in range(1, len(time)):
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            moment = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (now - before)
            if moment > after:
                found.append(moment)
    return found


def span(time, values, start, stop):
    """The samples inside [start, stop], with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    return [(start, at(time, values, start)), *inside, (stop, at(time, values, stop))]


def at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1]) if time[index] > time[index - 1] else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:.4g} s lies outside the run")


def mean(time, values, start, stop):
    points = span(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def extreme(time, values, start, stop, pick):
    return pick(value for _, value in span(time, values, start, stop))


def last_outside(time, values, low, high, start, stop):
    """The last time in [start, stop] at which the signal lies outside [low, high], or start if never."""
    last = start
    points = span(time, values, start, stop)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if not low <= v1 <= high:
            last = t1
        elif not low <= v0 <= high:
            edge = low if v0 < low else high
            last = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return last


def ten_periods(time, clock, level, after):
    """Ten clock periods after settling, or the whole settled span where the ring runs slower than that."""
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"settling time {after:.4g} s lies outside the run")
    edges = crossings(time, clock, level, after=after)
    if len(edges) > PERIODS:
        return edges[0], edges[PERIODS], PERIODS / (edges[PERIODS] - edges[0])
    return after, time[-1], max(len(edges) - 1, 0) / (time[-1] - after)


def first_rise(time, values, level, what):
    edges = crossings(time, values, level)
    if not edges:
        raise MeasureError(f"{what} never rises through {level:.4g} V")
    return edges[0]


def first_fall(time, values, level, what):
    edges = crossings(time, values, level, rising=False)
    if not edges:
        raise MeasureError(f"{what} never falls through {level:.4g} V")
    return edges[0]


def regulation(data):
    time = column(data, "time")
    vout, vin, supply = column(data, "v(vout)"), column(data, "v(vin)"), column(data, "v(harv)")
    source, sink = column(data, "i(vharv)"), column(data, "i(vsink)")
    settle = column(data, "v(psettle)")[0]
    start, stop, frequency = ten_periods(time, column(data, "v(xdut.clk_a)"), supply[-1] / 2, settle)
    power_in = mean(time, [-volts * amps for volts, amps in zip(vin, source)], start, stop)
    power_out = mean(time, [volts * amps for volts, amps in zip(vout, sink)], start, stop)
    if power_in <= 0:
        raise MeasureError("no power flows into the VIN pin")
    low, high = extreme(time, vout, start, stop, min), extreme(time, vout, start, stop, max)
    return {
        "vout_avg": mean(time, vout, start, stop),
        "vout_min": low,
        "vout_max": high,
        "ripple_mv": (high - low) * 1e3,
        "iin_ua": -mean(time, source, start, stop) * 1e6,
        "efficiency_pct": 100 * power_out / power_in,
        "f_vco_mhz": frequency / 1e6,
    }


def startup(data):
    time, vout = column(data, "time"), column(data, "v(vout)")
    supply, vctrl = column(data, "v(harv)"), column(data, "v(xdut.vctrl)")
    sense, boost = column(data, "v(xdut.vssg_sense)"), column(data, "v(xdut.xgate.vboost)")
    enable = first_rise(time, column(data, "v(en)"), supply[-1] / 2, "EN")
    end = time[-1]
    final = mean(time, vout, end - 1e-6, end)
    low, high = extreme(time, vout, end - 1e-6, end, min), extreme(time, vout, end - 1e-6, end, max)

    # A run that is still moving in its last microsecond has not reached its final value.
    settled = high - low <= 0.02 * final and 0.95 * final <= low and high <= 1.05 * final
    reached = last_outside(time, vout, 0.95 * final, 1.05 * final, enable, end) if settled else end
    return {
        "startup_us": (reached - enable) * 1e6,
        "vout_final": final,
        "vout_peak": max(vout),
        "regulates": float(WINDOW_LOW <= low and high <= WINDOW_HIGH),
        "vctrl_at_en": at(time, vctrl, enable),
        "vboost_1us": at(time, boost, min(enable + 1e-6, end)),
        "vboost_2us": at(time, boost, min(enable + 2e-6, end)),
        "vsense_max_mv": extreme(time, sense, min(enable + 2e-6, end - 1e-9), end, max) * 1e3,
    }


def restart(data):
    """Start-up figures taken from the last rising edge of EN, after a sleep."""
    time, supply = column(data, "time"), column(data, "v(harv)")
    edges = crossings(time, column(data, "v(en)"), supply[-1] / 2)
    if len(edges) < 2:
        raise MeasureError("EN does not rise a second time")
    later = {name: values for name, values in data.items()}
    later["v(en)"] = [supply[-1] if moment >= edges[-1] else 0.0 for moment in time]
    figures = startup(later)
    figures["vout_peak"] = extreme(time, column(data, "v(vout)"), edges[-1], time[-1], max)
    return {name.replace("startup_us", "restart_us"): value for name, value in figures.items()}


def loadstep(data):
    time, vout, step = column(data, "time"), column(data, "v(vout)"), column(data, "v(pstep)")
    rise = first_rise(time, step, 1e-3, "the load step")
    fall = next(iter(crossings(time, step, 1 - 1e-3, rising=False, after=rise)), None)
    if fall is None:
        raise MeasureError("the load step never falls")
    end = time[-1]
    after_rise = last_outside(time, vout, WINDOW_LOW, WINDOW_HIGH, rise, fall) - rise
    after_fall = last_outside(time, vout, WINDOW_LOW, WINDOW_HIGH, fall, end) - fall
    return {
        "settle_us": max(after_rise, after_fall) * 1e6,
        "settle_rise_us": after_rise * 1e6,
        "settle_fall_us": after_fall * 1e6,
        "vout_min": extreme(time, vout, rise, end, min),
        "vout_max": extreme(time, vout, rise, end, max),
    }


def sleep(data):
    time, supply = column(data, "time"), column(data, "v(harv)")
    source, boost, clock = column(data, "i(vharv)"), column(data, "v(xdut.xgate.vboost)"), column(data, "v(xdut.clk_a)")
    level = supply[-1] / 2
    off = first_fall(time, column(data, "v(en)"), level, "EN")
    end = time[-1]

    # Both the boosted gate and the ring must have stopped.
    gate_low = last_outside(time, boost, -1.0, 0.05, off, end)
    ring_edges = crossings(time, clock, level, after=off)
    stopped = max(gate_low, ring_edges[-1] if ring_edges else off)
    return {
        "iin_ua": -mean(time, source, end - 2e-6, end) * 1e6,
        "gate_off_us": (stopped - off) * 1e6,
        "vout_sleep": column(data, "v(vout)")[-1],
    }


RING_ORDER = ["ph0", "ph6", "ph2", "ph8", "ph4", "ph5", "ph1", "ph7", "ph3", "ph9"]


def ring(data):
    time, supply, clock = column(data, "time"), column(data, "v(harv)"), column(data, "v(clk_a)")
    segment = column(data, "v(pseg)")
    level = supply[-1] / 2
    enable = first_rise(time, column(data, "v(en)"), level, "EN")
    figures = {"start_us": (first_rise(time, clock, 1.2 * supply[-1], "the ring node") - enable) * 1e6}

    # frequency over the second half of each control step
    for index, name in enumerate(["f_mhz_vc0", "f_mhz_vc15", "f_mhz_vc30"]):
        inside = [moment for moment, value in zip(time, segment) if abs(value - index) < 0.01]
        if not inside:
            raise MeasureError(f"control step {index} is missing")
        start = (inside[0] + inside[-1]) / 2
        edges = [moment for moment in crossings(time, clock, level, after=start) if moment <= inside[-1]]
        figures[name] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6 if len(edges) > 2 else 0.0

    # swings and phase order at full speed
    full = [moment for moment, value in zip(time, segment) if abs(value) < 0.01]
    start, stop = (full[0] + full[-1]) / 2, full[-1]
    figures["ring_swing_ratio"] = extreme(time, clock, start, stop, max) / supply[-1]
    figures["drive_swing_ratio"] = extreme(time, column(data, "v(xp.ph0)"), start, stop, max) / supply[-1]
    first = crossings(time, column(data, "v(xp.ph0)"), level, after=start)
    if len(first) < 2:
        raise MeasureError("ph0 runs fewer than two periods at full speed")
    period = first[1] - first[0]
    error = 0.0
    for place, name in enumerate(RING_ORDER):
        expected = first[0] + place * period / PERIODS
        edges = crossings(time, column(data, f"v(xp.{name})"), level, after=expected - period / 2)
        if not edges:
            raise MeasureError(f"{name} never rises at full speed")
        error = max(error, abs(edges[0] - expected) / period)
    figures["phase_error_pct"] = error * 100
    return figures


def doubler(data):
    time, supply, segment = column(data, "time"), column(data, "v(harv)"), column(data, "v(pseg)")
    source = column(data, "i(vload)")
    figures = {}
    for index, name in enumerate(["iout_06_ua", "iout_07_ua", "iout_07_vc005_ua"]):
        inside = [moment for moment, value in zip(time, segment) if abs(value - index) < 0.01]
        if not inside:
            raise MeasureError(f"step {index} is missing")
        figures[name] = mean(time, source, inside[-1] - 1e-6, inside[-1]) * 1e6

    # plate swing of doubler 0 at 0.7 V, full speed, as a ratio to VIN
    plate = column(data, "v(xp.ph0)")
    inside = [moment for moment, value in zip(time, segment) if abs(value - 1) < 0.01]
    start, stop = (inside[0] + inside[-1]) / 2, inside[-1]
    figures["plate_swing_ratio"] = (extreme(time, plate, start, stop, max) - extreme(time, plate, start, stop, min)) / supply[-1]
    return figures


BENCHES = {"regulation": regulation, "startup": startup, "restart": restart, "loadstep": loadstep, "sleep": sleep, "ring": ring, "doubler": doubler}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{argv[1]}.dat"
    try:
        figures = BENCHES[argv[1]](read(path))
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
