#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Model fit from block runs, against the transistors
# ----------------------------------------------------------------------------
"""Runs the model's block decks and the whole macro at one corner through
signoff's header and netlist, fits the model's terms, runs the model in
Icarus and prints figures as 'name = value'. Exits non-zero on any failed
run or unreadable result."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from ifmeas import (MeasureError, average, check_code, check_source, column,  # noqa: E402
                    line_fit, lo_window, read_table, tone)

CODES = (9, 54, 32)
RF_EMF = 0.028284
LO_EMF = 0.8944
RF_HZ = 6.0e9
IF_HZ = 100e6
NANOSECOND = 1e-9
FLAT = 1.05
NO_POLE_HZ = 1e15


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def pole_fit(points):
    """Low-frequency value and pole of |H| = dc / sqrt(1 + (f/pole)^2), by a
    least-squares line through 1/|H|^2 against f^2."""
    if len(points) < 2:
        raise MeasureError("too few points for a pole")
    if any(magnitude <= 0 for _, magnitude in points):
        raise MeasureError("a magnitude is not positive")
    intercept, slope = line_fit([(hertz ** 2, magnitude ** -2) for hertz, magnitude in points])
    if intercept <= 0:
        raise MeasureError("the response has no low-frequency value")
    if slope > 0:
        return intercept ** -0.5, math.sqrt(intercept / slope)

    # A response that rises a little (peaking of the feedback loop) has no
    # pole in the band: it is taken as flat, at the lowest point's value.
    lowest = min(points)
    if max(magnitude for _, magnitude in points) > FLAT * lowest[1]:
        raise MeasureError("the response rises with frequency by more than "
                           f"{100 * (FLAT - 1):.0f} %")
    return lowest[1], NO_POLE_HZ


def pole_value(dc, pole_hz, hertz):
    return dc / math.sqrt(1 + (hertz / pole_hz) ** 2)


def offset_fit(offsets):
    """Step and pre-trim offset from the offsets at forced codes, taken with
    the half-unit sink on, which adds half a step."""
    intercept, slope = line_fit(list(offsets.items()))
    lsb = -slope
    if lsb <= 0:
        raise MeasureError(f"the offset rises with the code ({1e3 * slope:.4g} uV a code)")
    return lsb, intercept + slope * 31.5 - lsb / 2


def worst(differences):
    """The signed difference of largest magnitude."""
    if not differences:
        raise MeasureError("no differences")
    return max(differences, key=abs)


# ----------------------------------------------------------------------------
# Reading results
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)")


def figures_in(text, names, source):
    """name = number lines; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: {match.group(1)} is {match.group(2)!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: {', '.join(missing)} missing")
    return found


def pins_in(text, code, threshold, source):
    """The code read back from the six DAC driver outputs, LSB first."""
    match = re.search(rf"^pins_{code} = (.*)$", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{source}: pins_{code} missing")
    try:
        levels = [float(field) for field in match.group(1).split()]
    except ValueError:
        raise MeasureError(f"{source}: pins_{code} garbled")
    if len(levels) != 6:
        raise MeasureError(f"{source}: pins_{code} holds {len(levels)} levels")
    return sum((level > threshold) << bit for bit, level in enumerate(levels))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^(Error|ERROR)|error:|aborted|Timestep too small|timestep too small",
                   re.MULTILINE)


def ngspice(deck, root, folder, header, netlist, parameters=None):
    """One block deck with signoff's header and netlist, in the run folder."""
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(deck) as handle:
        body = handle.read()
    title, _, body = body.partition("\n")
    body = body.replace("$ROOT", root)
    for key, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value:.9g}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{name}: no .param {key} line to set")
    lines = [title, f".include {header}", f".include {netlist}", ".options num_threads=1"]
    run = os.path.join(folder, f"{name}.sp")
    with open(run, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", run], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ERROR.search(log):
        raise MeasureError(f"{name}: ngspice failed, see {name}.log")
    return log


def icarus(root, folder, arguments):
    image = os.path.join(folder, "model_bench.vvp")
    sources = [os.path.join(root, path) for path in
               ("model/akamix_model.sv", "rtl/sar_cal.sv", "model/model_bench.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    plus = [f"+{key}={value:.9g}" for key, value in arguments.items()]
    result = subprocess.run(["vvp", "-n", image] + plus, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model_bench.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log.upper():
        raise MeasureError("the model run failed, see model_bench.log")
    return log


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def front_terms(log):
    names = ["quad_p_ua", "quad_n_ua", "lo_held_v", "emf_v"] + \
            [f"front_{ghz}g_ms" for ghz in (2, 4, 6, 8, 10)]
    found = figures_in(log, names, "model_front")
    if abs(found["emf_v"] - 1) > 1e-3:
        raise MeasureError(f"model_front: RF EMF {found['emf_v']:.4g} V, meant 1 V")
    if abs(found["lo_held_v"] - 0.3) > 1e-3:
        raise MeasureError(f"model_front: LO held at {found['lo_held_v']:.4g} V, meant 0.3 V")
    points = [(ghz * 1e9, found[f"front_{ghz}g_ms"]) for ghz in (2, 4, 6, 8, 10)]
    return found, points


def if_amp_terms(log):
    names = ["x_v", "half_v", "drive_a", "zt_100m_ohm", "zt_1g_ohm"] + \
            [f"offset_{code}_mv" for code in CODES]
    found = figures_in(log, names, "model_if_amp")
    if abs(found["drive_a"] - 1) > 1e-3:
        raise MeasureError(f"model_if_amp: drive {found['drive_a']:.4g} A, meant 1 A")
    threshold = 0.6
    if found["half_v"] < threshold:
        raise MeasureError("model_if_amp: the half-unit sink is off")
    for code in CODES:
        read = pins_in(log, code, threshold, "model_if_amp")
        if read != code:
            raise MeasureError(f"model_if_amp: code {read} on the DAC drivers, meant {code}")
    return found


def quad_terms(data, front_6g_ms):
    table = read_table(data)
    time = column(table, "time")
    start, stop = 5 * NANOSECOND, 15 * NANOSECOND
    rf_hz = check_source("RF", time, column(table, "vrfsource"), start, stop, RF_EMF)
    lo_hz = check_source("LO", time, column(table, "vlosource"), start, stop, LO_EMF)
    if abs(abs(rf_hz - lo_hz) - IF_HZ) > 0.005 * IF_HZ:
        raise MeasureError(f"RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz do not give the IF")
    current = tone(time, column(table, "iquad"), IF_HZ, start, stop)
    return current / (front_6g_ms * 1e-3 * RF_EMF / 2)


def macro_terms(data):
    table = read_table(data)
    time = column(table, "time")
    lo_hz = check_source("LO", time, column(table, "vlosource"), 3 * NANOSECOND,
                         27 * NANOSECOND, LO_EMF)
    tone_start, tone_stop = 17 * NANOSECOND, 27 * NANOSECOND
    rf_hz = check_source("RF", time, column(table, "vrfsource"), tone_start, tone_stop, RF_EMF)
    if abs(abs(rf_hz - lo_hz) - IF_HZ) > 0.005 * IF_HZ:
        raise MeasureError(f"RF {rf_hz:.6g} Hz and LO {lo_hz:.6g} Hz do not give the IF")

    differential = column(table, "vif")
    length = lo_window(2.9, lo_hz)
    windows = {9: (5 * NANOSECOND, 5 * NANOSECOND + length),
               54: (11 * NANOSECOND, 11 * NANOSECOND + length),
               32: (tone_start, tone_stop)}
    offsets = {}
    for code, (start, stop) in windows.items():
        check_code(table, start, stop, code, 0.6)
        offsets[code] = 1e3 * average(time, differential, start, stop)
    amplitude = tone(time, differential, IF_HZ, tone_start, tone_stop)
    return 20 * math.log10(amplitude / (RF_EMF / 2)), offsets


def run(root, folder, header, netlist):
    decks = os.path.join(root, "benches")
    figures = []

    # front term, and the quad's DC currents for the output stage
    front, points = front_terms(ngspice(os.path.join(decks, "model_front.sp"), root, folder,
                                        header, netlist))
    front_ms, front_pole_hz = pole_fit(points)

    # transimpedance and offset terms
    amplifier = if_amp_terms(ngspice(os.path.join(decks, "model_if_amp.sp"), root, folder,
                                      header, netlist,
                                      {"iquad_p": 1e-6 * front["quad_p_ua"],
                                       "iquad_n": 1e-6 * front["quad_n_ua"]}))
    zt_ohm, if_pole_hz = pole_fit([(100e6, amplifier["zt_100m_ohm"]),
                                   (1e9, amplifier["zt_1g_ohm"])])
    lsb_mv, offset_pre_mv = offset_fit({code: amplifier[f"offset_{code}_mv"] for code in CODES})

    # switching term
    ngspice(os.path.join(decks, "model_quad.sp"), root, folder, header, netlist,
            {"xlevel": amplifier["x_v"]})
    switching = quad_terms(os.path.join(folder, "model_quad.dat"), front["front_6g_ms"])

    # model
    terms = {
        "front_ms": front_ms,
        "front_pole_ghz": front_pole_hz / 1e9,
        "switching": switching,
        "transimpedance_ohm": zt_ohm,
        "if_pole_ghz": if_pole_hz / 1e9,
        "lsb_mv": lsb_mv,
        "offset_pre_mv": offset_pre_mv,
        "comparator_offset_mv": 0.0,
    }
    model = figures_in(icarus(root, folder, dict(terms, rf_hz=RF_HZ, if_hz=IF_HZ,
                                                  code_a=CODES[0], code_b=CODES[1],
                                                  code_c=CODES[2])),
                       ["model_gain_db", "model_landed_code", "model_residual_mv"] +
                       [f"model_offset_{code}_mv" for code in CODES], "model_bench")

    # transistors
    ngspice(os.path.join(decks, "model_macro.sp"), root, folder, header, netlist)
    gain_db, offsets = macro_terms(os.path.join(folder, "model_macro.dat"))

    figures += [
        ("gain_error_db", model["model_gain_db"] - gain_db),
        ("offset_error_mv", worst([model[f"model_offset_{code}_mv"] - offsets[code]
                                   for code in CODES])),
        ("model_gain_db", model["model_gain_db"]),
        ("transistor_gain_db", gain_db),
    ]
    figures += [(name, value) for name, value in terms.items() if name != "comparator_offset_mv"]
    for code in CODES:
        figures += [(f"model_offset_{code}_mv", model[f"model_offset_{code}_mv"]),
                    (f"transistor_offset_{code}_mv", offsets[code])]
    figures += [("model_landed_code", model["model_landed_code"]),
                ("model_residual_mv", model["model_residual_mv"])]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(os.path.abspath(arguments.root), folder, header, netlist)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
