# ----------------------------------------------------------------------------
# test_ifmeas.py   Known-answer tests of the IF measurement script
# ----------------------------------------------------------------------------
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ifmeas  # noqa: E402


NS = 1e-9


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = ifmeas.main(argv)
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


# ----------------------------------------------------------------------------
# Synthetic mixer run
# ----------------------------------------------------------------------------

SWEEP = [9, 22, 32, 43, 54]
TIMELINE = dict(done_at=110, landed_at=112, steps_at=120, step_ns=8, settle_ns=3, average_ns=5,
                tone_at=165, first_decision=90, ready_ns=18, bias_final_ns=80,
                settle_limit_ns=50)
LO_EMF = 0.8944
RF_EMF = 0.02828


def mixer_table(path, landed, offset_of_code, amplitude, sign=1.0, pins=None,
                lo_emf=LO_EMF, rf_hz=6.0e9, vlo_settles_at=40, stop_ns=190):
    """Offsets follow offset_of_code; a 100 MHz tone of the given amplitude
    follows the code windows; vlo settles at vlo_settles_at. pins(code, ns)
    gives the code on the TRIM pins, by default the code that runs."""
    rows = []
    time = 0.0
    while time <= stop_ns * NS:
        nanoseconds = time / NS
        code = landed
        for step, forced in enumerate(SWEEP):
            if TIMELINE["steps_at"] + step * 8 <= nanoseconds < TIMELINE["steps_at"] + (step + 1) * 8:
                code = forced
        value = offset_of_code(code)
        if nanoseconds >= TIMELINE["tone_at"]:
            value += sign * amplitude * math.sin(2 * math.pi * 100e6 * time + 0.3)
        ripple = 0.5e-3 * math.sin(2 * math.pi * 5.9e9 * time)
        if nanoseconds >= vlo_settles_at:
            vlo = 2.4
        else:
            vlo = 2.4 + 0.2 * (vlo_settles_at - nanoseconds) / vlo_settles_at
        shown = pins(code, nanoseconds) if pins else code
        bits = [1.2 * ((shown >> bit) & 1) for bit in range(6)]
        done = 1.2 if nanoseconds >= TIMELINE["done_at"] - 2 else 0.0
        lo = lo_emf * math.sin(2 * math.pi * 5.9e9 * time) if nanoseconds >= 60 else 0.0
        rf = RF_EMF * math.sin(2 * math.pi * rf_hz * time) if nanoseconds >= 160 else 0.0
        rows.append([time, value, ripple, 0.021] + bits + [done, vlo, 1.45, 2.55, 0.9, 2.3, 0.8, lo, rf])
        time += 0.01 * NS
    names = (["time", "vif", "vcmp", "isupply"] + [f"trim{bit}" for bit in range(6)] +
             ["done", "vlo", "vbrf", "vx", "vbt", "vbp", "vbdac", "vlosource", "vrfsource"])
    write_table(path, names, rows)


def mixer_arguments(path):
    argv = ["mixer", path, "--rf-emf", str(RF_EMF), "--lo-emf", str(LO_EMF),
            "--codes", ",".join(str(code) for code in SWEEP)]
    for name, value in TIMELINE.items():
        argv += ["--" + name.replace("_", "-"), str(value)]
    return argv


class MixerTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "mixer.dat")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_tone_and_offsets(self):
        # offset 11.9 mV at code 31.5, 1 mV a code downwards; landed at 43 (residual +0.4 mV)
        mixer_table(self.path, 43, lambda code: 11.9e-3 - 1e-3 * (code - 31.5), 0.0425)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(0.0425 / 0.01414), delta=0.05)
        self.assertAlmostEqual(figures["offset_pre_mv"], 11.9, delta=0.05)
        self.assertAlmostEqual(figures["offset_post_mv"], 0.4, delta=0.05)
        self.assertAlmostEqual(figures["lsb_mv"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["supply_ma"], 21.0, delta=0.01)
        self.assertAlmostEqual(figures["ripple_pp_mv"], 1.0, delta=0.05)
        self.assertAlmostEqual(figures["settle_ns"], 40 - 18 - 40 * 0.024 / 0.2, delta=0.1)
        self.assertAlmostEqual(figures["lo_ghz"], 5.9, delta=0.001)
        self.assertAlmostEqual(figures["rf_ghz"], 6.0, delta=0.001)
        self.assertEqual(figures["code_error"], 0)

    def test_offset_sign(self):
        mixer_table(self.path, 20, lambda code: -12e-3 - 1e-3 * (code - 31.5), 0.0425)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_pre_mv"], -12.0, delta=0.05)

    def test_inverted_tone_same_gain(self):
        mixer_table(self.path, 43, lambda code: 12e-3 - 1e-3 * (code - 31.5), 0.0425, sign=-1.0)
        status, figures = run(mixer_arguments(self.path))
        self.assertAlmostEqual(figures["gain_db"], 9.56, delta=0.05)

    def test_code_error_below_and_above(self):
        # best code two above the landed one
        mixer_table(self.path, 40, lambda code: 1e-3 * (42 - code), 0.04)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual((status, figures["code_error"], figures["best_code"]), (0, 2, 42))
        # best code two below the landed one
        mixer_table(self.path, 40, lambda code: 1e-3 * (38 - code), 0.04)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual((status, figures["code_error"], figures["best_code"]), (0, 2, 38))

    def test_code_error_beyond_the_sweep(self):
        # landed six codes below the code of least residual, outside the c-2..c+2 sweep
        mixer_table(self.path, 20, lambda code: 1e-3 * (26 - code), 0.04)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual((status, figures["code_error"], figures["best_code"]), (0, 6, 26))
        mixer_table(self.path, 20, lambda code: 1e-3 * (14 - code), 0.04)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual((status, figures["code_error"], figures["best_code"]), (0, 6, 14))

    def test_window_with_another_code_fails(self):
        # bit 3 stays put in the fourth window, as a lost logic input would leave it
        def stuck(code, nanoseconds):
            if 144 <= nanoseconds < 152:
                return code ^ 0b001000
            return code
        mixer_table(self.path, 40, lambda code: 1e-3 * (41 - code), 0.04, pins=stuck)
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def test_landed_window_with_another_code_fails(self):
        def moved(code, nanoseconds):
            if 112 <= nanoseconds < 116:
                return code + 1
            return code
        mixer_table(self.path, 40, lambda code: 1e-3 * (41 - code), 0.04, pins=moved)
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def test_slow_bias_shows(self):
        # vlo still moving at the end of the quiet phase
        mixer_table(self.path, 43, lambda code: 0.0, 0.04, vlo_settles_at=85)
        status, figures = run(mixer_arguments(self.path))
        self.assertEqual(status, 0)
        self.assertGreater(figures["settle_ns"], TIMELINE["settle_limit_ns"])

    def test_bias_window_shorter_than_limit_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04)
        argv = mixer_arguments(self.path)
        argv[argv.index("--settle-limit-ns") + 1] = "70"
        status, _ = run(argv)
        self.assertNotEqual(status, 0)

    def test_weak_lo_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04, lo_emf=LO_EMF / 2)
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def test_rf_off_the_if_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04, rf_hz=6.2e9)
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def test_calibration_not_done_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04)
        argv = mixer_arguments(self.path)
        argv[argv.index("--done-at") + 1] = "100"
        status, _ = run(argv)
        self.assertNotEqual(status, 0)

    def test_missing_file_fails(self):
        status, _ = run(mixer_arguments(os.path.join(self.folder.name, "absent.dat")))
        self.assertNotEqual(status, 0)

    def test_garbled_line_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04)
        with open(self.path, "a") as handle:
            handle.write("1.0e-6 nan-ish 3\n")
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def test_missing_column_fails(self):
        write_table(self.path, ["time", "vif"], [[i * NS, 0.0] for i in range(200)])
        status, _ = run(mixer_arguments(self.path))
        self.assertNotEqual(status, 0)

    def kind_file(self, text):
        path = os.path.join(self.folder.name, "mixer_kind.txt")
        with open(path, "w") as handle:
            handle.write(text + "\n")
        return path

    def test_sample_run_stops_after_the_sweep(self):
        # offset 11.9 mV at code 31.5, landed at 43, data up to the end of the sweep
        mixer_table(self.path, 43, lambda code: 11.9e-3 - 1e-3 * (code - 31.5), 0.0425, stop_ns=161)
        argv = mixer_arguments(self.path) + ["--kind", self.kind_file("sample")]
        status, figures = run(argv)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_pre_mv"], 11.9, delta=0.05)
        self.assertAlmostEqual(figures["offset_post_mv"], 0.4, delta=0.05)
        self.assertAlmostEqual(figures["lsb_mv"], 1.0, delta=0.01)
        self.assertEqual(figures["code_error"], 0)
        self.assertNotIn("gain_db", figures)
        self.assertNotIn("supply_ma", figures)

    def test_nominal_run_without_the_tone_fails(self):
        mixer_table(self.path, 43, lambda code: 11.9e-3 - 1e-3 * (code - 31.5), 0.0425, stop_ns=161)
        status, _ = run(mixer_arguments(self.path) + ["--kind", self.kind_file("nominal")])
        self.assertNotEqual(status, 0)

    def test_nominal_kind_gives_the_tone(self):
        mixer_table(self.path, 43, lambda code: 11.9e-3 - 1e-3 * (code - 31.5), 0.0425)
        status, figures = run(mixer_arguments(self.path) + ["--kind", self.kind_file("nominal")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(0.0425 / 0.01414), delta=0.05)

    def test_sample_run_into_the_tone_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04)
        status, _ = run(mixer_arguments(self.path) + ["--kind", self.kind_file("sample")])
        self.assertNotEqual(status, 0)

    def test_missing_or_garbled_kind_fails(self):
        mixer_table(self.path, 43, lambda code: 0.0, 0.04)
        absent = os.path.join(self.folder.name, "absent.txt")
        status, _ = run(mixer_arguments(self.path) + ["--kind", absent])
        self.assertNotEqual(status, 0)
        status, _ = run(mixer_arguments(self.path) + ["--kind", self.kind_file("samples")])
        self.assertNotEqual(status, 0)


# ----------------------------------------------------------------------------
# Conversion sweep
# ----------------------------------------------------------------------------

class ConversionTests(unittest.TestCase):
    """Tones in turn, 15 ns each from 5 ns, as the conversion bench runs them."""

    PLAN = {"6g": (6.0, 5.9, 100), "2g": (2.0, 2.1, 100), "10g": (10.0, 9.9, 100),
            "if1g": (6.9, 5.9, 1000)}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "conversion.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, tones, lo_emf=LO_EMF):
        """tones: (name, IF amplitude) in turn."""
        rows = []
        for index in range(15 * len(tones) * 100 + 501):
            time = index * 0.01 * NS
            segment = min(int(time / (15 * NS)), len(tones) - 1)
            name, amplitude = tones[segment]
            rf_ghz, lo_ghz, if_mhz = self.PLAN[name]
            value = 0.005 + amplitude * math.cos(2 * math.pi * if_mhz * 1e6 * time + 1.0)
            rf = RF_EMF * math.sin(2 * math.pi * rf_ghz * 1e9 * time)
            lo = lo_emf * math.sin(2 * math.pi * lo_ghz * 1e9 * time)
            rows.append([time, value, lo, rf])
        write_table(self.path, ["time", "vif", "vlosource", "vrfsource"], rows)

    def run_tones(self, names, flatness="2g,10g", band="", plan=None):
        plan = plan or self.PLAN
        argv = ["conversion", self.path, "--rf-emf", str(RF_EMF), "--lo-emf", str(LO_EMF),
                "--flatness", flatness]
        if band:
            argv += ["--band", band]
        for index, name in enumerate(names):
            rf_ghz, _, if_mhz = plan[name]
            argv += ["--tone", f"{name}={5 + 15 * index}:{rf_ghz}:{if_mhz}"]
        return run(argv)

    def test_gains_and_flatness(self):
        self.write([("6g", 0.01), ("2g", 0.04), ("10g", 0.02), ("if1g", 0.005)])
        status, figures = self.run_tones(["6g", "2g", "10g", "if1g"], band="6g,if1g")
        self.assertEqual(status, 0)
        reference = RF_EMF / 2
        self.assertAlmostEqual(figures["gain_6g_db"], 20 * math.log10(0.01 / reference), delta=0.02)
        self.assertAlmostEqual(figures["gain_2g_db"], 20 * math.log10(0.04 / reference), delta=0.02)
        self.assertAlmostEqual(figures["gain_10g_db"], 20 * math.log10(0.02 / reference), delta=0.02)
        self.assertAlmostEqual(figures["flatness_db"], -20 * math.log10(2.0), delta=0.02)
        self.assertAlmostEqual(figures["if_band_db"], -20 * math.log10(2.0), delta=0.02)

    def test_flatness_sign_follows_order(self):
        self.write([("6g", 0.01), ("2g", 0.02), ("10g", 0.04)])
        status, figures = self.run_tones(["6g", "2g", "10g"])
        self.assertAlmostEqual(figures["flatness_db"], 20 * math.log10(2.0), delta=0.02)

    def test_window_past_data_fails(self):
        self.write([("6g", 0.01), ("2g", 0.04), ("10g", 0.02)])
        plan = dict(self.PLAN, late=(6.0, 5.9, 100))
        status, _ = self.run_tones(["6g", "2g", "10g", "late"], plan=plan)
        self.assertNotEqual(status, 0)

    def test_missing_tone_for_flatness_fails(self):
        self.write([("6g", 0.01), ("2g", 0.04)])
        status, _ = self.run_tones(["6g", "2g"])
        self.assertNotEqual(status, 0)

    def test_garbled_start_fails(self):
        self.write([("6g", 0.01)])
        status, _ = run(["conversion", self.path, "--rf-emf", str(RF_EMF), "--lo-emf", str(LO_EMF),
                         "--tone", "6g=five:6:100"])
        self.assertNotEqual(status, 0)

    def test_tone_other_than_meant_fails(self):
        # the window runs the 2 GHz tone while 6 GHz was meant
        self.write([("2g", 0.01)])
        plan = {"6g": (6.0, 5.9, 100)}
        status, _ = self.run_tones(["6g"], flatness="", plan=plan)
        self.assertNotEqual(status, 0)

    def test_weak_lo_fails(self):
        self.write([("6g", 0.01)], lo_emf=LO_EMF * 0.8)
        status, _ = self.run_tones(["6g"], flatness="")
        self.assertNotEqual(status, 0)


# ----------------------------------------------------------------------------
# Calibration against an injected offset
# ----------------------------------------------------------------------------

class LandingTests(unittest.TestCase):
    """Reset holds code 32 until 120 ns, DONE rises at 140 ns."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "landing.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, offset_lsb, landed, reset_code=32, injected_lsb=None, lsb=1.1e-3,
              residual_lsb=None):
        injected_lsb = offset_lsb if injected_lsb is None else injected_lsb
        if residual_lsb is None:
            residual_lsb = offset_lsb + 31.5 - landed
        rows = []
        for index in range(16001):
            time = index * 0.01 * NS
            nanoseconds = time / NS
            if nanoseconds < 120:
                code, value = reset_code, lsb * offset_lsb
            elif nanoseconds < 139:
                code, value = 20, 0.0
            else:
                code, value = landed, lsb * residual_lsb
            lo = LO_EMF * math.sin(2 * math.pi * 5.9e9 * time)
            bits = [1.2 * ((code >> bit) & 1) for bit in range(6)]
            done = 1.2 if nanoseconds >= 139 else 0.0
            rows.append([time, value, lo, injected_lsb * 1.25e-6] + bits + [done])
        names = ["time", "vif", "vlosource", "injected"] + [f"trim{bit}" for bit in range(6)] + ["done"]
        write_table(self.path, names, rows)

    def run_landing(self, inject_lsb):
        return run(["landing", self.path, "--reset-at", "110", "--done-at", "140",
                    "--landed-at", "141", "--average-ns", "5", "--inject-lsb", str(inject_lsb),
                    "--lo-emf", str(LO_EMF), "--unit-ua", "1.25"])

    def test_known_landing(self):
        self.write(15.6, 47)
        status, figures = self.run_landing(15.6)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_pre_mv"], 15.6 * 1.1, delta=0.01)
        self.assertAlmostEqual(figures["offset_post_mv"], 0.1 * 1.1, delta=0.01)
        self.assertAlmostEqual(figures["lsb_mv"], 1.1, delta=0.001)
        self.assertAlmostEqual(figures["offset_lsb"], 15.6, delta=0.01)
        self.assertEqual((figures["best_code"], figures["code_error"]), (47, 0))

    def test_code_error_above_and_below(self):
        self.write(-16.4, 17)
        status, figures = self.run_landing(-16.4)
        self.assertEqual((status, figures["best_code"], figures["code_error"]), (0, 15, 2))
        self.write(-16.4, 13)
        status, figures = self.run_landing(-16.4)
        self.assertEqual((status, figures["best_code"], figures["code_error"]), (0, 15, 2))

    def test_injection_other_than_meant_fails(self):
        self.write(15.6, 47, injected_lsb=7.8)
        status, _ = self.run_landing(15.6)
        self.assertNotEqual(status, 0)

    def test_reset_window_with_another_code_fails(self):
        self.write(15.6, 47, reset_code=33)
        status, _ = self.run_landing(15.6)
        self.assertNotEqual(status, 0)

    def test_search_the_wrong_way_shows(self):
        # landed on the side that adds to the offset
        self.write(15.6, 16)
        status, figures = self.run_landing(15.6)
        self.assertEqual((status, figures["best_code"], figures["code_error"]), (0, 47, 31))

    def test_trim_that_adds_to_the_offset_fails(self):
        # the residual grew while the code moved the way that should cut it
        self.write(15.6, 47, residual_lsb=20.6)
        status, _ = self.run_landing(15.6)
        self.assertNotEqual(status, 0)

    def test_missing_injection_column_fails(self):
        write_table(self.path, ["time", "vif"], [[i * NS, 0.0] for i in range(200)])
        status, _ = self.run_landing(15.6)
        self.assertNotEqual(status, 0)


# ----------------------------------------------------------------------------
# Ripple at the comparator input
# ----------------------------------------------------------------------------

class RippleTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "ripple.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, amplitude, lo_hz=2e9, code=32):
        rows = []
        for index in range(1501):
            time = index * 0.01 * NS
            lo = LO_EMF * math.sin(2 * math.pi * lo_hz * time)
            # square-ish ripple at the LO frequency, offset 3 mV
            value = 3e-3 + amplitude * math.tanh(4 * math.sin(2 * math.pi * lo_hz * time + 0.4))
            bits = [1.2 * ((code >> bit) & 1) for bit in range(6)]
            rows.append([time, value, lo] + bits)
        write_table(self.path, ["time", "vcmp", "vlosource"] + [f"trim{bit}" for bit in range(6)], rows)

    def run_ripple(self, lo_hz=2e9):
        return run(["ripple", self.path, "--start-ns", "10", "--periods", "10", "--lo-hz", str(lo_hz),
                    "--lo-emf", str(LO_EMF), "--code", "32"])

    def test_known_ripple(self):
        self.write(1.5e-3)
        status, figures = self.run_ripple()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["half_pp_mv"], 1.5 * math.tanh(4), delta=0.02)
        self.assertAlmostEqual(figures["mean_mv"], 3.0, delta=0.1)
        self.assertAlmostEqual(figures["lo_ghz"], 2.0, delta=0.001)

    def test_other_lo_fails(self):
        self.write(1.5e-3, lo_hz=2.1e9)
        status, _ = self.run_ripple()
        self.assertNotEqual(status, 0)

    def test_other_code_fails(self):
        self.write(1.5e-3, code=31)
        status, _ = self.run_ripple()
        self.assertNotEqual(status, 0)

    def test_short_window_fails(self):
        self.write(1.5e-3)
        status, _ = run(["ripple", self.path, "--start-ns", "10", "--periods", "20", "--lo-hz", "2e9",
                         "--lo-emf", str(LO_EMF), "--code", "32"])
        self.assertNotEqual(status, 0)


# ----------------------------------------------------------------------------
# Compression steps
# ----------------------------------------------------------------------------

POWERS = [-30, -12, -8, -6, -4, -3, -2, 0]


def step_emf(dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


class CompressionTests(unittest.TestCase):
    """Steps of 12.5 ns, each measured over its last 10 ns."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "compression.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, response, powers=POWERS, lo_emf=LO_EMF):
        """response(emf) is the IF amplitude for a source EMF."""
        rows = []
        for index in range(int(12.5 * len(powers) * 100) + 1):
            time = index * 0.01 * NS
            # the point on a step edge belongs to the step before, as the
            # circuit's IF output is continuous there
            step = min(max(math.ceil(round(time / (12.5 * NS), 9)) - 1, 0), len(powers) - 1)
            emf = step_emf(powers[step])
            value = 0.004 + response(emf) * math.cos(2 * math.pi * 100e6 * time + 0.7)
            rf = emf * math.sin(2 * math.pi * 6.0e9 * time)
            lo = lo_emf * math.sin(2 * math.pi * 5.9e9 * time)
            rows.append([time, value, lo, rf])
        write_table(self.path, ["time", "vif", "vlosource", "vrfsource"], rows)

    def run_steps(self, powers=POWERS):
        return run(["compression", self.path, "--powers-dbm=" + ",".join(str(p) for p in powers),
                    "--step-ns", "12.5", "--settle-ns", "2.5", "--window-ns", "10",
                    "--lo-emf", str(LO_EMF)])

    def test_cubic_known_point(self):
        # gain 3 on EMF/2 less a cubic term, 1 dB down at -3.5 dBm:
        # 1 - k EMF^2 = 10^(-1/20) at the EMF of -3.5 dBm
        k = (1 - 10 ** (-1 / 20)) / step_emf(-3.5) ** 2
        self.write(lambda emf: 3 * emf / 2 * (1 - k * emf ** 2))
        status, figures = self.run_steps()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gain_small_db"], 20 * math.log10(3) - 0.003, delta=0.02)
        self.assertAlmostEqual(figures["ip1db_dbm"], -3.5, delta=0.1)
        self.assertAlmostEqual(figures["gain_m30dbm_db"], figures["gain_small_db"], delta=1e-9)
        self.assertLess(figures["gain_0dbm_db"], figures["gain_m4dbm_db"])

    def test_hard_limiter(self):
        # IF amplitude clipped at 0.95 V. The describing function of a hard
        # limiter is 1 dB down where the linear output is 1.2595 times the
        # limit, here at -3.47 dBm.
        limit = 0.95

        def clipped(emf):
            linear = 2 * emf
            if linear <= limit:
                return linear
            ratio = limit / linear
            return linear * 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
        self.write(clipped)
        status, figures = self.run_steps()
        expected = 10 * math.log10((1.2595 * limit / 2) ** 2 / (8 * 100 * 1e-3))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["ip1db_dbm"], expected, delta=0.25)

    def test_first_crossing_is_taken(self):
        # 1 dB down at -6 dBm and again from -2 dBm, with a recovery between
        drops = {-30: 0, -12: 0, -8: -0.5, -6: -1.5, -4: -0.2, -3: -0.3, -2: -1.2, 0: -3}
        self.write(lambda emf: 2 * emf * 10 ** (drops[min(drops, key=lambda p: abs(step_emf(p) - emf))] / 20))
        status, figures = self.run_steps()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["ip1db_dbm"], -7.0, delta=0.05)
        # the same drops in the other order of depth: first crossing late
        drops.update({-6: -0.4, -4: -0.6, -3: -1.6, -2: -1.2})
        self.write(lambda emf: 2 * emf * 10 ** (drops[min(drops, key=lambda p: abs(step_emf(p) - emf))] / 20))
        status, figures = self.run_steps()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["ip1db_dbm"], -3.6, delta=0.05)

    def test_no_compression_fails_with_highest_power(self):
        # gain rises 2 dB over the steps: expansion is not compression
        self.write(lambda emf: 2 * emf * (1 + 0.3 * emf))
        status, figures = self.run_steps()
        self.assertNotEqual(status, 0)
        self.assertNotIn("ip1db_dbm", figures)
        self.assertEqual(figures["highest_dbm"], 0)
        self.assertLess(figures["drop_at_highest_db"], 0)

    def test_steps_other_than_meant_fail(self):
        swapped = [-30, -12, -8, -6, -4, -2, -3, 0]
        self.write(lambda emf: 2 * emf, powers=swapped)
        status, _ = self.run_steps()
        self.assertNotEqual(status, 0)

    def test_weak_lo_fails(self):
        self.write(lambda emf: 2 * emf, lo_emf=LO_EMF / 2)
        status, _ = self.run_steps()
        self.assertNotEqual(status, 0)

    def test_reference_not_lowest_fails(self):
        self.write(lambda emf: 2 * emf)
        status, _ = self.run_steps(powers=[-12, -30, -8, -6, -4, -3, -2, 0])
        self.assertNotEqual(status, 0)

    def test_garbled_powers_fail(self):
        self.write(lambda emf: 2 * emf)
        status, _ = run(["compression", self.path, "--powers-dbm=-30,-12,x", "--step-ns", "12.5",
                         "--settle-ns", "2.5", "--window-ns", "10", "--lo-emf", str(LO_EMF)])
        self.assertNotEqual(status, 0)

    def test_missing_column_fails(self):
        write_table(self.path, ["time", "vif"], [[i * NS, 0.0] for i in range(200)])
        status, _ = self.run_steps()
        self.assertNotEqual(status, 0)


# ----------------------------------------------------------------------------
# Noise figure from static quad states
# ----------------------------------------------------------------------------

KELVIN = 1.380649e-23
GRID = [100e6 + k * 5.9e9 for k in range(8)]
SIGNAL, HARMONIC3, IF_ROW = 1, 3, 0


def write_raw(path, devices, total=None, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    """devices: (name, values, generators) with generators as (suffix, values)."""
    names, columns = ["frequency", "inoise_spectrum"], [GRID, [0.0] * len(GRID)]
    for name, values, generators in devices:
        names.append("onoise_" + name)
        columns.append(values)
        for suffix, generator in generators:
            names.append("onoise_" + name + suffix)
            columns.append(generator)
    summed = [sum(values[row] for _, values, _ in devices) for row in range(len(GRID))]
    names.append("onoise_spectrum")
    columns.append(total or summed)
    with open(path, "w") as handle:
        handle.write(f"Title: test\nDate: today\nPlotname: {plot}\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: {len(GRID)}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\tvoltage^2-density\n")
        handle.write("Values:\n")
        for row in range(len(GRID)):
            handle.write(f" {row}")
            for values in columns:
                handle.write(f"\t{values[row]:.15e}\n")
            handle.write("\n")


class NoiseTests(unittest.TestCase):
    """Known noise factor 1 + 3 (front) + 1 (third harmonic) + 5 (IF) = 10."""

    TX = [1000, 800, 500, 300, 200, 150, 100, 80]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def state(self, letter, level, temp_c=16.85, extra=(), rppd=1.0, if_scale=1.0):
        """Devices whose pieces of F are known: the front 3 in the signal band
        and 1 in the third harmonic band, the IF 5 times if_scale. The front
        is loud at the IF and the back in the RF bands, where neither counts."""
        kelvin = temp_c + 273.15
        gain = 2.0
        source = [0.0] * len(GRID)
        source[SIGNAL] = source[IF_ROW] = 4 * KELVIN * kelvin * 50 * gain ** 2
        reference = source[SIGNAL] * 2 * 290.0 / kelvin
        signal_weight = 8 / math.pi ** 2 / self.TX[SIGNAL] ** 2

        front = [0.0] * len(GRID)
        front[SIGNAL] = 3 * reference
        front[HARMONIC3] = 9 * reference * (self.TX[HARMONIC3] / self.TX[SIGNAL]) ** 2
        front[IF_ROW] = 100 * reference
        resistor = [value / 2 * rppd for value in front]
        transistor = [value - part for value, part in zip(front, resistor)]
        back = [50 * reference] * len(GRID)
        back[IF_ROW] = 5 * if_scale * reference * signal_weight * self.TX[IF_ROW] ** 2

        devices = [
            ("rrfp", source, []),
            ("rrfn", source, []),
            ("n.xdut.xgm.xre.nr1", resistor,
             [("_body thermal noise", resistor), ("_body 1/f noise", [0.0] * len(GRID))]),
            ("q.xdut.xgm.xq1.qnpn13g2", transistor,
             [("_ic", [v * 0.7 for v in transistor]), ("_ib", [v * 0.31 for v in transistor])]),
            ("q.xdut.xamp.xq1.qnpn13g2", back, [("_ic", back)]),
            ("rif", [1000 * reference] * len(GRID), []),
            ("n.xdut.xbias.x1.nr1", [0.0] * len(GRID), []),
        ] + list(extra)
        noise_path = os.path.join(self.folder.name, f"noise_{letter}.raw")
        transfer_path = os.path.join(self.folder.name, f"transfer_{letter}.dat")
        write_raw(noise_path, devices)
        rows = [[frequency, gain * 2, self.TX[row], 2.0, 1.0, level]
                for row, frequency in enumerate(GRID)]
        write_table(transfer_path, ["frequency", "te", "tx", "emf", "injected", "lo_level"], rows)
        return noise_path, transfer_path

    def run_noise(self, states, levels=(0.45, -0.45), temp_c=16.85, harmonics=3):
        argv = ["noise"]
        for (noise_path, transfer_path), level in zip(states, levels):
            argv += ["--noise", noise_path, "--transfer", transfer_path, "--lo-level", str(level)]
        argv += ["--lo-hz", "5.9e9", "--if-hz", "100e6", "--harmonics", str(harmonics),
                 "--temp-c", str(temp_c), "--source", "rrfp,rrfn",
                 "--front", "xdut.xgm", "--both", "xdut.xbias", "--load", "rif"]
        return run(argv)

    def test_known_noise_factor(self):
        states = [self.state("a", 0.49), self.state("b", -0.49)]
        status, figures = self.run_noise(states)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["noise_factor"], 10.0, delta=1e-3)
        self.assertAlmostEqual(figures["nf_dsb_db"], 10.0, delta=1e-3)
        self.assertAlmostEqual(figures["factor_front"], 3.0, delta=1e-4)
        self.assertAlmostEqual(figures["factor_harmonics"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["factor_if"], 5.0, delta=1e-4)
        self.assertAlmostEqual(figures["source_check"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["gain_est_db"],
                               20 * math.log10(2 / math.pi * 2 * 2 * 1000 / 800), delta=1e-3)
        self.assertAlmostEqual(figures["lo_level_b_v"], -0.49, delta=1e-6)
        self.assertEqual(figures["negative_devices"], 0)

    def test_source_referred_to_290_kelvin(self):
        states = [self.state("a", 0.49, temp_c=85), self.state("b", -0.49, temp_c=85)]
        status, figures = self.run_noise(states, temp_c=85)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["noise_factor"], 10.0, delta=1e-3)

    def test_wrong_temperature_fails(self):
        states = [self.state("a", 0.49), self.state("b", -0.49)]
        status, _ = self.run_noise(states, temp_c=-40)
        self.assertNotEqual(status, 0)

    def test_states_are_averaged(self):
        # state b with three times the IF noise of state a: 10 in the mean
        for order in (("a", 1.0, "b", 3.0), ("a", 3.0, "b", 1.0)):
            states = [self.state(order[0], 0.49, if_scale=order[1]),
                      self.state(order[2], -0.49, if_scale=order[3])]
            status, figures = self.run_noise(states)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["factor_if"], 10.0, delta=1e-4)
            self.assertAlmostEqual(figures["noise_factor"], 15.0, delta=1e-3)

    def test_negative_device_left_out(self):
        negative = [-2e-17] * len(GRID)
        states = [self.state("a", 0.49, extra=[("n.xdut.xdac.x1.nsg13_hv_nmos", negative, [])]),
                  self.state("b", -0.49)]
        status, figures = self.run_noise(states)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["noise_factor"], 10.0, delta=1e-3)
        self.assertEqual(figures["negative_devices"], 1)
        self.assertLess(figures["factor_negative"], 0)

    def test_nan_device_fails(self):
        states = [self.state("a", 0.49, extra=[("n.xdut.xdac.x1.nsg13_hv_nmos", [float("nan")] * 8, [])]),
                  self.state("b", -0.49)]
        status, _ = self.run_noise(states)
        self.assertNotEqual(status, 0)

    def test_quiet_poly_resistors_fail(self):
        states = [self.state("a", 0.49, rppd=0.0), self.state("b", -0.49, rppd=0.0)]
        status, _ = self.run_noise(states)
        self.assertNotEqual(status, 0)

    def test_quad_held_the_other_way_fails(self):
        states = [self.state("a", -0.49), self.state("b", -0.49)]
        status, _ = self.run_noise(states)
        self.assertNotEqual(status, 0)

    def test_quad_not_held_fails(self):
        states = [self.state("a", 0.2), self.state("b", -0.49)]
        status, _ = self.run_noise(states)
        self.assertNotEqual(status, 0)

    def test_devices_not_adding_up_fails(self):
        noise_path, transfer_path = self.state("a", 0.49)
        with open(noise_path) as handle:
            lines = handle.read().split("\n")
        # the last value of the first point is onoise_spectrum
        first_values = lines.index("Values:") + 1
        count = int(lines[5].split(":")[1])
        lines[first_values + count - 1] = "\t1.0e-10"
        with open(noise_path, "w") as handle:
            handle.write("\n".join(lines))
        status, _ = self.run_noise([(noise_path, transfer_path)], levels=(0.45,))
        self.assertNotEqual(status, 0)

    def test_truncated_raw_fails(self):
        noise_path, transfer_path = self.state("a", 0.49)
        with open(noise_path) as handle:
            text = handle.read()
        with open(noise_path, "w") as handle:
            handle.write(text[:len(text) - 200])
        status, _ = self.run_noise([(noise_path, transfer_path)], levels=(0.45,))
        self.assertNotEqual(status, 0)

    def test_harmonic_off_the_grid_fails(self):
        states = [self.state("a", 0.49), self.state("b", -0.49)]
        status, _ = self.run_noise(states, harmonics=9)
        self.assertNotEqual(status, 0)

    def test_missing_file_fails(self):
        noise_path, transfer_path = self.state("a", 0.49)
        status, _ = self.run_noise([(noise_path + ".absent", transfer_path)], levels=(0.45,))
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
