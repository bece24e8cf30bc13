#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ifmeas.py   IF tone, offset and calibration figures from ngspice data
# ----------------------------------------------------------------------------
"""Reads a table written by ngspice's wrdata (wr_singlescale, wr_vecnames)
and prints figures as 'name = value'. Exits non-zero on any unreadable input."""

import argparse
import math
import sys


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    columns["time"] = time
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


# ----------------------------------------------------------------------------
# Window integrals (trapezoidal, on the simulator's own time points)
# ----------------------------------------------------------------------------

def window(time, values, start, stop):
    slack = 1e-6 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:g} to {stop:g} outside the data")
    points = [(t, v) for t, v in zip(time, values) if start - slack <= t <= stop + slack]
    if len(points) < 8:
        raise MeasureError(f"window {start:g} to {stop:g} holds too few points")
    return points


def average(time, values, start, stop):
    points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def tone(time, values, frequency, start, stop):
    """Amplitude of one frequency over a window of whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window of {periods:.4f} periods is not whole")
    points = window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    real = imag = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        step = t1 - t0
        real += step * (v0 * math.cos(omega * t0) + v1 * math.cos(omega * t1)) / 2
        imag += step * (v0 * math.sin(omega * t0) + v1 * math.sin(omega * t1)) / 2
    return 2 * math.hypot(real, imag) / (stop - start)


def peak_to_peak(time, values, start, stop):
    points = window(time, values, start, stop)
    samples = [v for _, v in points]
    return max(samples) - min(samples)


def last_outside(time, values, final, band, start, stop):
    """Last time from start to stop at which values lie outside final +- band."""
    last = start
    for t, v in zip(time, values):
        if start <= t <= stop and abs(v - final) > band:
            last = t
    return last


# ----------------------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------------------

def nearest(time, when):
    return min(range(len(time)), key=lambda i: abs(time[i] - when))


def code_at(table, index, threshold):
    code = 0
    for bit in range(6):
        level = column(table, f"trim{bit}")[index]
        code |= (level > threshold) << bit
    return code


def check_code(table, start, stop, meant, threshold):
    """The code on the TRIM pins must be the meant one at every sample of a
    window."""
    time = column(table, "time")
    for index in range(len(time)):
        if start <= time[index] <= stop:
            read = code_at(table, index, threshold)
            if read != meant:
                raise MeasureError(f"code {read} at {time[index] * 1e9:.3f} ns, meant {meant}")


def landed_code(table, done_at, threshold):
    """Code on the TRIM pins when DONE is read, which must be high then."""
    time = column(table, "time")
    done_index = nearest(time, done_at * 1e-9)
    if column(table, "done")[done_index] < threshold:
        raise MeasureError(f"DONE is low at {done_at:g} ns")
    return code_at(table, done_index, threshold)


def lo_window(average_ns, lo_hz):
    """Longest window of whole LO periods within average_ns."""
    periods = math.floor(average_ns * 1e-9 * lo_hz)
    if periods < 1:
        raise MeasureError("window shorter than one LO period")
    return periods / lo_hz


def best_code(intercept, slope):
    """Code of least absolute residual over the whole trim range, from the
    line fitted to the swept codes."""
    return min(range(64), key=lambda code: abs(intercept + slope * code))


def frequency(time, values, start, stop):
    """Frequency from the rising zero crossings between start and stop."""
    crossings = []
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if start <= t0 and t1 <= stop and v0 < 0 <= v1:
            crossings.append(t0 + (t1 - t0) * v0 / (v0 - v1))
    if len(crossings) < 3:
        raise MeasureError(f"no tone from {start:g} to {stop:g}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def line_fit(points):
    count = len(points)
    if count < 2:
        raise MeasureError("too few points for a line")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def check_source(name, time, values, start, stop, emf, tolerance=0.02):
    """Frequency of a source, whose EMF must be the one the figures are
    referred to. The amplitude is taken over whole periods of the tone."""
    hertz = frequency(time, values, start, stop)
    periods = math.floor((stop - start) * hertz)
    amplitude = tone(time, values, hertz, start, start + periods / hertz)
    if abs(amplitude - emf) > tolerance * emf:
        raise MeasureError(f"{name} source amplitude {amplitude:.4g} V, meant {emf:.4g} V")
    return hertz


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def mixer(arguments):
    table = read_table(arguments.data)
    time = column(table, "time")
    differential = column(table, "vif")
    nanosecond = 1e-9

    # stimulus read back: LO through the calibration, RF tone, their difference
    lo_hz = check_source("LO", time, column(table, "vlosource"),
                         (arguments.first_decision - 1.0) * nanosecond,
                         arguments.tone_at * nanosecond, arguments.lo_emf)
    tone_start = arguments.tone_at * nanosecond
    tone_stop = tone_start + arguments.tone_periods / (arguments.if_hz)
    rf_hz = check_source("RF", time, column(table, "vrfsource"), tone_start, tone_stop,
                         arguments.rf_emf)
    if abs(abs(rf_hz - lo_hz) - arguments.if_hz) > 0.005 * arguments.if_hz:
        raise MeasureError(f"RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz do not give the IF")

    landed = landed_code(table, arguments.done_at, arguments.logic_threshold)

    # code windows of whole LO periods, each with the code read on the pins:
    # the landed code, then the forced sweep
    length = lo_window(arguments.average_ns, lo_hz)
    try:
        codes = [int(code) for code in arguments.codes.split(",")]
    except ValueError:
        raise MeasureError(f"codes {arguments.codes!r} are not integers")
    if len(set(codes)) < 2 or not all(0 <= code <= 63 for code in codes):
        raise MeasureError(f"codes {arguments.codes!r}: two or more from 0 to 63")
    windows = [(landed, arguments.landed_at * nanosecond)]
    for step, code in enumerate(codes):
        start = arguments.steps_at + step * arguments.step_ns + arguments.settle_ns
        windows.append((code, start * nanosecond))

    offsets = []
    for forced, start in windows:
        stop = start + length
        check_code(table, start, stop, forced, arguments.logic_threshold)
        offsets.append((forced, average(time, differential, start, stop)))
    residual = offsets[0][1]
    intercept, slope = line_fit(offsets[1:])
    best = best_code(intercept, slope)

    amplitude = tone(time, differential, arguments.if_hz, tone_start, tone_stop)
    reference = arguments.rf_emf / 2
    supply = average(time, column(table, "isupply"), tone_start, tone_stop)

    ripple = peak_to_peak(time, column(table, "vcmp"),
                          (arguments.first_decision - 1.0) * nanosecond,
                          arguments.first_decision * nanosecond)

    # settling is judged over the quiet bias phase, before the LO starts, and
    # that phase must be longer than the limit so that a slow bias shows
    ready = arguments.ready_ns * nanosecond
    reference_time = arguments.bias_final_ns * nanosecond
    if arguments.bias_final_ns - arguments.ready_ns <= arguments.settle_limit_ns:
        raise MeasureError(f"bias window of {arguments.bias_final_ns - arguments.ready_ns:g} ns "
                           f"is not longer than the {arguments.settle_limit_ns:g} ns limit")
    settle = ready
    for name in arguments.bias_nodes.split(","):
        values = column(table, name)
        final = values[nearest(time, reference_time)]
        settle = max(settle, last_outside(time, values, final, 0.01 * abs(final), ready, reference_time))

    return [
        ("gain_db", 20 * math.log10(amplitude / reference)),
        ("offset_pre_mv", 1e3 * (intercept + slope * 31.5)),
        ("offset_post_mv", 1e3 * residual),
        ("code_error", abs(landed - best)),
        ("landed_code", landed),
        ("best_code", best),
        ("lsb_mv", -1e3 * slope),
        ("supply_ma", 1e3 * supply),
        ("ripple_pp_mv", 1e3 * ripple),
        ("settle_ns", (settle - ready) / nanosecond),
        ("lo_ghz", lo_hz / 1e9),
        ("rf_ghz", rf_hz / 1e9),
    ]


def conversion(arguments):
    """Each tone runs in its own window, given as NAME=START_NS:RF_GHZ:IF_MHZ.
    The window holds window_ns, whole periods of every tone in it."""
    table = read_table(arguments.data)
    time = column(table, "time")
    differential = column(table, "vif")
    nanosecond = 1e-9
    reference = arguments.rf_emf / 2
    gains = {}
    for entry in arguments.tone:
        name, _, setting = entry.partition("=")
        try:
            start, rf_ghz, if_mhz = (float(field) for field in setting.split(":"))
        except ValueError:
            raise MeasureError(f"tone {entry!r} is not NAME=START_NS:RF_GHZ:IF_MHZ")
        start *= nanosecond
        stop = start + arguments.window_ns * nanosecond
        if_hz = if_mhz * 1e6
        rf_hz = check_source(f"{name} RF", time, column(table, "vrfsource"), start, stop,
                             arguments.rf_emf)
        lo_hz = check_source(f"{name} LO", time, column(table, "vlosource"), start, stop,
                             arguments.lo_emf)
        if abs(rf_hz - rf_ghz * 1e9) > 1e-3 * rf_hz or abs(abs(rf_hz - lo_hz) - if_hz) > 5e-3 * if_hz:
            raise MeasureError(f"{name}: RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz, "
                               f"meant RF {rf_ghz:g} GHz and IF {if_mhz:g} MHz")
        amplitude = tone(time, differential, if_hz, start, stop)
        if amplitude <= 0:
            raise MeasureError(f"no tone in the {name} window")
        gains[name] = 20 * math.log10(amplitude / reference)
    figures = [(f"gain_{name}_db", gain) for name, gain in gains.items()]
    for option, figure in ((arguments.flatness, "flatness_db"), (arguments.band, "if_band_db")):
        if option:
            low, _, high = option.partition(",")
            if low not in gains or high not in gains:
                raise MeasureError(f"{figure} needs {low} and {high}")
            figures.append((figure, gains[high] - gains[low]))
    return figures


def landing(arguments):
    """Code error of a calibration from the offset at code 31.5 (read while
    reset holds code 32 with the half-unit sink on) and the residual at the
    landed code, which give the trim step between them."""
    table = read_table(arguments.data)
    time = column(table, "time")
    differential = column(table, "vif")
    nanosecond = 1e-9

    injected = average(time, column(table, "injected"), arguments.reset_at * nanosecond,
                       arguments.landed_at * nanosecond)
    meant = arguments.inject_lsb * arguments.unit_ua * 1e-6
    if abs(injected - meant) > 1e-3 * abs(meant) + 1e-12:
        raise MeasureError(f"injected {injected:.4g} A, meant {meant:.4g} A")
    lo_hz = check_source("LO", time, column(table, "vlosource"),
                         arguments.reset_at * nanosecond, arguments.landed_at * nanosecond,
                         arguments.lo_emf)

    landed = landed_code(table, arguments.done_at, arguments.logic_threshold)
    if abs(landed - 31.5) < 4:
        raise MeasureError(f"landed at {landed}, too near mid-scale to give the trim step")

    length = lo_window(arguments.average_ns, lo_hz)
    offsets = []
    for forced, start in ((32, arguments.reset_at), (landed, arguments.landed_at)):
        start *= nanosecond
        check_code(table, start, start + length, forced, arguments.logic_threshold)
        offsets.append(average(time, differential, start, start + length))
    before, after = offsets
    slope = (after - before) / (landed - 31.5)
    if slope >= 0:
        raise MeasureError("the residual grew away from mid-scale: the search ran the wrong way")
    best = best_code(before - slope * 31.5, slope)
    return [
        ("offset_pre_mv", 1e3 * before),
        ("offset_post_mv", 1e3 * after),
        ("lsb_mv", -1e3 * slope),
        ("offset_lsb", before / -slope),
        ("landed_code", landed),
        ("best_code", best),
        ("code_error", abs(landed - best)),
    ]


def ripple(arguments):
    """Half the peak-to-peak of the comparator input over whole LO periods,
    at the forced code."""
    table = read_table(arguments.data)
    time = column(table, "time")
    nanosecond = 1e-9
    start = arguments.start_ns * nanosecond
    stop = time[-1]
    lo_hz = check_source("LO", time, column(table, "vlosource"), start, stop, arguments.lo_emf)
    if abs(lo_hz - arguments.lo_hz) > 1e-3 * arguments.lo_hz:
        raise MeasureError(f"LO at {lo_hz:.6g} Hz, meant {arguments.lo_hz:.6g} Hz")
    periods = math.floor((stop - start) * lo_hz)
    if periods < arguments.periods:
        raise MeasureError(f"{periods} LO periods in the window, {arguments.periods} meant")
    stop = start + arguments.periods / lo_hz
    check_code(table, start, stop, arguments.code, arguments.logic_threshold)
    values = column(table, "vcmp")
    return [
        ("half_pp_mv", 1e3 * peak_to_peak(time, values, start, stop) / 2),
        ("mean_mv", 1e3 * average(time, values, start, stop)),
        ("lo_ghz", lo_hz / 1e9),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("mixer")
    run.add_argument("data")
    for name in ("done_at", "landed_at", "steps_at", "step_ns", "settle_ns", "average_ns",
                 "tone_at", "first_decision", "ready_ns", "bias_final_ns", "settle_limit_ns"):
        run.add_argument("--" + name.replace("_", "-"), dest=name, type=float, required=True)
    run.add_argument("--tone-periods", type=int, default=2)
    run.add_argument("--if-hz", type=float, default=100e6)
    run.add_argument("--rf-emf", type=float, required=True)
    run.add_argument("--lo-emf", type=float, required=True)
    run.add_argument("--codes", required=True, help="forced codes in turn, as 9,22,32")
    run.add_argument("--logic-threshold", type=float, default=0.6)
    run.add_argument("--bias-nodes", default="vlo,vbrf,vx,vbt,vbp,vbdac")

    sweep = commands.add_parser("conversion")
    sweep.add_argument("data")
    sweep.add_argument("--tone", action="append", required=True,
                       help="NAME=START_NS:RF_GHZ:IF_MHZ")
    sweep.add_argument("--window-ns", type=float, default=10.0)
    sweep.add_argument("--rf-emf", type=float, required=True)
    sweep.add_argument("--lo-emf", type=float, required=True)
    sweep.add_argument("--flatness", default="", help="LOW,HIGH: gain of HIGH less LOW")
    sweep.add_argument("--band", default="", help="LOW,HIGH: gain of HIGH less LOW")

    search = commands.add_parser("landing")
    search.add_argument("data")
    for name in ("reset_at", "done_at", "landed_at", "average_ns", "inject_lsb"):
        search.add_argument("--" + name.replace("_", "-"), dest=name, type=float, required=True)
    search.add_argument("--lo-emf", type=float, required=True)
    search.add_argument("--unit-ua", type=float, required=True)
    search.add_argument("--logic-threshold", type=float, default=0.6)

    chop = commands.add_parser("ripple")
    chop.add_argument("data")
    chop.add_argument("--start-ns", type=float, required=True)
    chop.add_argument("--periods", type=int, required=True)
    chop.add_argument("--lo-hz", type=float, required=True)
    chop.add_argument("--lo-emf", type=float, required=True)
    chop.add_argument("--code", type=int, required=True)
    chop.add_argument("--logic-threshold", type=float, default=0.6)

    arguments = parser.parse_args(argv)
    try:
        benches = {"mixer": mixer, "conversion": conversion, "landing": landing,
                   "ripple": ripple}
        figures = benches[arguments.command](arguments)
    except MeasureError as error:
        print(f"ifmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
