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
                lo_emf=LO_EMF, rf_hz=6.0e9, vlo_settles_at=40):
    """Offsets follow offset_of_code; a 100 MHz tone of the given amplitude
    follows the code windows; vlo settles at vlo_settles_at. pins(code, ns)
    gives the code on the TRIM pins, by default the code that runs."""
    rows = []
    time = 0.0
    while time <= 190 * NS:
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


if __name__ == "__main__":
    unittest.main()
