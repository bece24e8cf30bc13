#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ifmeas.py   IF tone, offset, calibration, compression and noise figures
# ----------------------------------------------------------------------------
"""Reads a table written by ngspice's wrdata (wr_singlescale, wr_vecnames)
and prints figures as 'name = value'. Exits non-zero on any unreadable input."""

import argparse
import math
import sys


class MeasureError(Exception):
    """Unreadable or unmet input. Figures found before the failure are printed
    with it."""

    def __init__(self, message, figures=()):
        super().__init__(message)
        self.figures = list(figures)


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

def run_kind(path):
    """'nominal' or 'sample', as the deck wrote it; a sample run stops after
    the code sweep and has no RF tone."""
    if path is None:
        return "nominal"
    try:
        with open(path) as handle:
            kind = handle.read().strip()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if kind not in ("nominal", "sample"):
        raise MeasureError(f"{path}: run kind {kind!r} is neither nominal nor sample")
    return kind


def mixer(arguments):
    table = read_table(arguments.data)
    time = column(table, "time")
    differential = column(table, "vif")
    nanosecond = 1e-9
    kind = run_kind(arguments.kind)
    try:
        codes = [int(code) for code in arguments.codes.split(",")]
    except ValueError:
        raise MeasureError(f"codes {arguments.codes!r} are not integers")
    if len(set(codes)) < 2 or not all(0 <= code <= 63 for code in codes):
        raise MeasureError(f"codes {arguments.codes!r}: two or more from 0 to 63")
    sweep_end = arguments.steps_at + len(codes) * arguments.step_ns

    # stimulus read back: LO through the calibration and the sweep, RF tone,
    # their difference
    lo_end = sweep_end if kind == "sample" else arguments.tone_at
    lo_hz = check_source("LO", time, column(table, "vlosource"),
                         (arguments.first_decision - 1.0) * nanosecond,
                         lo_end * nanosecond, arguments.lo_emf)
    tone_start = arguments.tone_at * nanosecond
    tone_stop = tone_start + arguments.tone_periods / (arguments.if_hz)
    if kind == "sample":
        if time[-1] >= tone_start:
            raise MeasureError("a sample run that goes on into the tone window")
    else:
        rf_hz = check_source("RF", time, column(table, "vrfsource"), tone_start, tone_stop,
                             arguments.rf_emf)
        if abs(abs(rf_hz - lo_hz) - arguments.if_hz) > 0.005 * arguments.if_hz:
            raise MeasureError(f"RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz do not give the IF")

    landed = landed_code(table, arguments.done_at, arguments.logic_threshold)

    # code windows of whole LO periods, each with the code read on the pins:
    # the landed code, then the forced sweep
    length = lo_window(arguments.average_ns, lo_hz)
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

    figures = [
        ("offset_pre_mv", 1e3 * (intercept + slope * 31.5)),
        ("offset_post_mv", 1e3 * residual),
        ("code_error", abs(landed - best)),
        ("landed_code", landed),
        ("best_code", best),
        ("lsb_mv", -1e3 * slope),
        ("ripple_pp_mv", 1e3 * ripple),
        ("settle_ns", (settle - ready) / nanosecond),
        ("lo_ghz", lo_hz / 1e9),
    ]
    if kind == "sample":
        return figures

    amplitude = tone(time, differential, arguments.if_hz, tone_start, tone_stop)
    reference = arguments.rf_emf / 2
    supply = average(time, column(table, "isupply"), tone_start, tone_stop)
    return [("gain_db", 20 * math.log10(amplitude / reference))] + figures + [
        ("supply_ma", 1e3 * supply),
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


def power_name(dbm):
    sign = "m" if dbm < 0 else ""
    return sign + f"{abs(dbm):g}".replace(".", "p") + "dbm"


def compression(arguments):
    """Gain at each RF power step and the input power at which it falls 1 dB
    below the gain of the first step, interpolated in dB. Step k runs from
    k step_ns and is measured over window_ns from settle_ns into it."""
    table = read_table(arguments.data)
    time = column(table, "time")
    differential = column(table, "vif")
    nanosecond = 1e-9
    try:
        powers = [float(power) for power in arguments.powers_dbm.split(",")]
    except ValueError:
        raise MeasureError(f"powers {arguments.powers_dbm!r} are not numbers")
    if len(powers) < 3 or any(b <= a for a, b in zip(powers, powers[1:])):
        raise MeasureError(f"powers {arguments.powers_dbm!r}: the reference, then two or more rising")
    if arguments.settle_ns + arguments.window_ns > arguments.step_ns:
        raise MeasureError("window runs past its step")

    gains = []
    for index, power in enumerate(powers):
        start = (index * arguments.step_ns + arguments.settle_ns) * nanosecond
        stop = start + arguments.window_ns * nanosecond
        emf = math.sqrt(8 * arguments.source_ohm * 1e-3 * 10 ** (power / 10))
        label = f"{power:g} dBm"
        rf_hz = check_source(f"{label} RF", time, column(table, "vrfsource"), start, stop, emf)
        lo_hz = check_source(f"{label} LO", time, column(table, "vlosource"), start, stop,
                             arguments.lo_emf)
        if (abs(rf_hz - arguments.rf_hz) > 1e-3 * arguments.rf_hz or
                abs(abs(rf_hz - lo_hz) - arguments.if_hz) > 5e-3 * arguments.if_hz):
            raise MeasureError(f"{label}: RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz, "
                               f"meant RF {arguments.rf_hz:.6g} Hz and IF {arguments.if_hz:.6g} Hz")
        amplitude = tone(time, differential, arguments.if_hz, start, stop)
        if amplitude <= 0:
            raise MeasureError(f"no IF tone at {label}")
        gains.append(20 * math.log10(amplitude / (emf / 2)))

    reference = gains[0]
    figures = [(f"gain_{power_name(power)}_db", gain) for power, gain in zip(powers, gains)]
    target = reference - 1
    for index in range(1, len(powers)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            fraction = (low - target) / (low - high)
            point = powers[index - 1] + fraction * (powers[index] - powers[index - 1])
            return [("ip1db_dbm", point), ("gain_small_db", reference)] + figures
    figures += [("highest_dbm", powers[-1]), ("drop_at_highest_db", reference - gains[-1])]
    raise MeasureError(f"the gain never fell 1 dB below {reference:.3f} dB up to "
                       f"{powers[-1]:g} dBm", figures)


# ----------------------------------------------------------------------------
# Noise from .noise runs of the static quad states
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def read_raw(path):
    """Plot name, vector names and points of an ASCII rawfile of one real
    plot. Vector names may hold spaces, so they are read by tab."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no rawfile header")
    if header.get("Flags") != "real" or index + count + 1 >= len(lines):
        raise MeasureError(f"{path}: not a real plot")

    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(number):
            raise MeasureError(f"{path}: variable {number} garbled")
        names.append(fields[2])
    if lines[index + 1 + count] != "Values:":
        raise MeasureError(f"{path}: no values")

    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    rows = []
    for point in range(points):
        first = point * (count + 1)
        if tokens[first] != str(point):
            raise MeasureError(f"{path}: point {point} garbled")
        try:
            rows.append([float(token) for token in tokens[first + 1:first + 1 + count]])
        except ValueError:
            raise MeasureError(f"{path}: point {point} is not a number")
    return header.get("Plotname", ""), names, rows


def device_noise(path):
    """Frequencies and each device's output noise density from a .noise run
    written with sqrnoise. A device's own generators (its name, then '_' or
    ' ' and the generator) are returned apart, because correlated generators
    do not add up to the device."""
    plot, names, rows = read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise MeasureError(f"{path}: plot {plot!r} is not a noise spectrum")
    first = {}
    for position, name in enumerate(names):
        first.setdefault(name, position)
    if names[0] != "frequency" or "onoise_spectrum" not in first:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum")
    vectors = [name for name in first if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    devices, generators = {}, {}
    for name in vectors:
        owner = None
        for cut in range(len("onoise_") + 1, len(name)):
            if name[cut] in "_ " and name[:cut] in known:
                owner = name[:cut]
                break
        values = [row[first[name]] for row in rows]
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}: {name} is not a number")
        target = generators if owner else devices
        target[name[len("onoise_"):]] = values
    if not devices:
        raise MeasureError(f"{path}: no device noise")

    for point, row in enumerate(rows):
        total = row[first["onoise_spectrum"]]
        found = sum(values[point] for values in devices.values())
        if not abs(found - total) <= 1e-6 * abs(total) + 1e-40:
            raise MeasureError(f"{path}: devices add up to {found:.6g}, onoise_spectrum {total:.6g}")
    frequencies = [row[0] for row in rows]
    return frequencies, devices, generators


def paths(option):
    return [path for path in option.split(",") if path]


def within(device, entries):
    """Device name as ngspice flattens it (type letter, then the instance
    path) against instance paths such as xdut.xgm."""
    parts = device.split(".")
    path = ".".join(parts[1:]) if len(parts) > 1 else device
    return any(path == entry or path.startswith(entry + ".") for entry in entries)


def noise_state(noise_path, transfer_path, level, arguments):
    """Noise powers of one quad state, referred to a current at X and
    weighted by each band's square-wave conversion gain."""
    frequencies, devices, generators = device_noise(noise_path)
    table = read_table(transfer_path)
    if len(column(table, "time")) != len(frequencies) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(column(table, "time"), frequencies)):
        raise MeasureError(f"{transfer_path} and {noise_path} are on other frequencies")

    # stimulus read back: EMF of 2 V, 1 A at X, the quad held the meant way
    for name, meant in (("emf", 2.0), ("injected", 1.0)):
        if any(abs(value - meant) > 0.01 * meant for value in column(table, name)):
            raise MeasureError(f"{transfer_path}: {name} is not {meant:g}")
    read = column(table, "lo_level")[0]
    if read * level <= 0 or abs(read - level) > arguments.level_tolerance * abs(level):
        raise MeasureError(f"LO pins {read:.4g} V apart, meant {level:.4g} V")

    def row_at(hertz):
        for index, frequency in enumerate(frequencies):
            if abs(frequency - hertz) <= 1e-6 * hertz:
                return index
        raise MeasureError(f"{noise_path}: no point at {hertz:.6g} Hz")

    if_row = row_at(arguments.if_hz)
    if arguments.harmonics < 1:
        raise MeasureError("no LO harmonic to count")
    bands = [(order, row_at(order * arguments.lo_hz + arguments.if_hz))
             for order in range(1, arguments.harmonics + 1, 2)]
    te = column(table, "te")
    tx = column(table, "tx")
    emf = column(table, "emf")

    source, front, both, load = (paths(arguments.source), paths(arguments.front),
                                 paths(arguments.both), paths(arguments.load))
    pieces = dict(source_signal=0.0, source_harmonics=0.0, front_signal=0.0,
                  front_harmonics=0.0, back=0.0, load=0.0, rppd=0.0, negative=0.0)
    negative_devices = 0
    for name, values in devices.items():
        in_source = within(name, source)
        in_rf = in_source or within(name, front) or within(name, both)
        in_if = not in_rf or within(name, both)
        in_load = within(name, load)
        share = {}
        if not in_load:
            for order, row in bands:
                weight = 2 * (2 / (order * math.pi)) ** 2 / tx[row] ** 2
                if in_rf:
                    key = ("source" if in_source else "front") + ("_signal" if order == 1 else "_harmonics")
                    share[key] = share.get(key, 0.0) + weight * values[row]
            if in_if:
                share["back"] = values[if_row] / tx[if_row] ** 2
        if any(value < 0 for value in values):
            negative_devices += 1
            pieces["negative"] += sum(share.values())
            continue
        for key, value in share.items():
            pieces[key] += value
        if in_load:
            pieces["load"] += values[if_row] / tx[if_row] ** 2
        if in_rf and name.split(".")[-1] == arguments.poly_resistor:
            pieces["rppd"] += values[bands[0][1]]

    # the source's own noise against 4kTR through te, at the bench temperature
    signal_row = bands[0][1]
    found = sum(values[signal_row] for name, values in devices.items() if within(name, source))
    kelvin = arguments.temp_c + 273.15
    expected = 4 * BOLTZMANN * kelvin * arguments.source_ohm * (te[signal_row] / emf[signal_row]) ** 2
    if found <= 0:
        raise MeasureError(f"{noise_path}: no noise from the source {arguments.source}")
    pieces["source_check"] = found / expected
    pieces["rppd"] /= found
    pieces["negative_devices"] = negative_devices
    pieces["negative_generators"] = sum(
        1 for values in generators.values() if any(value < 0 for value in values))
    pieces["gain"] = (2 / math.pi) * te[signal_row] / emf[signal_row] * 2 * tx[if_row] / tx[signal_row]
    pieces["level"] = read
    return pieces


def noise(arguments):
    """Double-sideband noise figure of the commutating mixer from its static
    states, averaged over the states."""
    count = len(arguments.noise)
    if count < 1 or len(arguments.transfer) != count or len(arguments.lo_level) != count:
        raise MeasureError("give --noise, --transfer and --lo-level once for each state")
    states = [noise_state(path, transfer, level, arguments)
              for path, transfer, level in zip(arguments.noise, arguments.transfer, arguments.lo_level)]
    for state in states:
        if abs(state["source_check"] - 1) > 0.05:
            raise MeasureError(f"source noise {state['source_check']:.4g} of 4kTR, "
                               f"the temperature or the transfer is not the bench's")
        if state["rppd"] <= 0:
            raise MeasureError("the poly resistors of the front make no noise")

    mean = {key: sum(state[key] for state in states) / count for key in states[0]}
    scale = REFERENCE_KELVIN / (arguments.temp_c + 273.15)
    reference = mean["source_signal"] * scale
    signal = mean["front_signal"] / reference
    harmonics = (mean["source_harmonics"] * scale + mean["front_harmonics"]) / reference
    back = mean["back"] / reference
    factor = 1 + signal + harmonics + back
    figures = [
        ("nf_dsb_db", 10 * math.log10(factor)),
        ("noise_factor", factor),
        ("factor_front", signal),
        ("factor_harmonics", harmonics),
        ("factor_if", back),
        ("factor_load", mean["load"] / reference),
        ("factor_negative", mean["negative"] / reference),
        ("negative_devices", max(state["negative_devices"] for state in states)),
        ("negative_generators", max(state["negative_generators"] for state in states)),
        ("rppd_ratio", mean["rppd"]),
        ("source_check", mean["source_check"]),
        ("gain_est_db", 20 * math.log10(mean["gain"])),
    ]
    for letter, state in zip("abcdefgh", states):
        figures.append((f"lo_level_{letter}_v", state["level"]))
    return figures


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
    run.add_argument("--kind", help="file in which the deck wrote nominal or sample")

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

    step = commands.add_parser("compression")
    step.add_argument("data")
    step.add_argument("--powers-dbm", required=True,
                      help="available RF power of each step, reference first, as -30,-16,-14")
    for name in ("step_ns", "settle_ns", "window_ns"):
        step.add_argument("--" + name.replace("_", "-"), dest=name, type=float, required=True)
    step.add_argument("--source-ohm", type=float, default=100.0)
    step.add_argument("--rf-hz", type=float, default=6.0e9)
    step.add_argument("--if-hz", type=float, default=100e6)
    step.add_argument("--lo-emf", type=float, required=True)

    quiet = commands.add_parser("noise")
    quiet.add_argument("--noise", action="append", required=True,
                       help="rawfile of the .noise run of one quad state")
    quiet.add_argument("--transfer", action="append", required=True,
                       help="wrdata table of the same state: te tx emf injected lo_level")
    quiet.add_argument("--lo-level", action="append", type=float, required=True,
                       help="LOP less LON meant in that state, volts")
    quiet.add_argument("--level-tolerance", type=float, default=0.25)
    quiet.add_argument("--lo-hz", type=float, required=True)
    quiet.add_argument("--if-hz", type=float, required=True)
    quiet.add_argument("--harmonics", type=int, default=7, help="highest odd LO harmonic counted")
    quiet.add_argument("--temp-c", type=float, required=True)
    quiet.add_argument("--source-ohm", type=float, default=100.0)
    quiet.add_argument("--source", required=True, help="RF source resistors, as rrfp,rrfn")
    quiet.add_argument("--front", required=True, help="paths converted with the signal")
    quiet.add_argument("--both", default="", help="paths counted in the RF bands and at the IF")
    quiet.add_argument("--load", default="", help="paths left out")
    quiet.add_argument("--poly-resistor", default="nr1",
                       help="instance name of the resistor inside the kit's rppd")

    arguments = parser.parse_args(argv)
    try:
        benches = {"mixer": mixer, "conversion": conversion, "landing": landing,
                   "ripple": ripple, "compression": compression, "noise": noise}
        figures = benches[arguments.command](arguments)
    except MeasureError as error:
        for name, value in error.figures:
            print(f"{name} = {value:.6g}")
        print(f"ifmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
