# ----------------------------------------------------------------------------
# test_model_bench.py   Tests of the model bench's fits and readers
# ----------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import model_bench  # noqa: E402
from model_bench import MeasureError  # noqa: E402


def write_table(folder, names, rows):
    path = os.path.join(folder, "table.dat")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return path


def macro_rows(gain_db=9.0, offsets=None, codes=None, rf_hz=6.0e9):
    """Synthetic whole-macro data: LO from 0, codes 9 and 54 then 32 with a
    6 GHz tone from 14 ns, as the macro deck applies them."""
    offsets = offsets or {9: 25.0, 54: -24.0, 32: -0.1}
    codes = codes or {9: 9, 54: 54, 32: 32}
    amplitude = model_bench.RF_EMF / 2 * 10 ** (gain_db / 20)
    rows = []
    step = 5e-12
    for index in range(int(27e-9 / step) + 1):
        time = index * step
        lo = model_bench.LO_EMF * math.sin(2 * math.pi * 5.9e9 * time)
        if time < 8e-9:
            slot = 9
        elif time < 14e-9:
            slot = 54
        else:
            slot = 32
        rf = 0.0
        vif = 1e-3 * offsets[slot]
        if time >= 14e-9:
            rf = model_bench.RF_EMF * math.sin(2 * math.pi * rf_hz * (time - 14e-9))
            vif += amplitude * math.sin(2 * math.pi * (rf_hz - 5.9e9) * time)
        bits = [1.2 * ((codes[slot] >> bit) & 1) for bit in range(6)]
        rows.append([time, vif, lo, rf] + bits)
    return rows


MACRO_NAMES = ["time", "vif", "vlosource", "vrfsource"] + [f"trim{bit}" for bit in range(6)]


class PoleFit(unittest.TestCase):
    def test_known_pole(self):
        points = [(ghz * 1e9, model_bench.pole_value(11.0, 30e9, ghz * 1e9)) for ghz in (2, 6, 10)]
        dc, pole = model_bench.pole_fit(points)
        self.assertAlmostEqual(dc, 11.0, places=6)
        self.assertAlmostEqual(pole / 1e9, 30.0, places=4)

    def test_slight_rise_is_flat(self):
        dc, pole = model_bench.pole_fit([(1e9, 210.6), (100e6, 209.5)])
        self.assertEqual(dc, 209.5)
        self.assertEqual(pole, model_bench.NO_POLE_HZ)

    def test_rising_response_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.pole_fit([(2e9, 10.0), (10e9, 11.0)])

    def test_one_point_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.pole_fit([(2e9, 10.0)])

    def test_negative_magnitude_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.pole_fit([(2e9, -10.0), (10e9, -9.0)])


class OffsetFit(unittest.TestCase):
    def test_known_step_and_offset(self):
        lsb, pre = 1.1, 3.0
        offsets = {code: pre - lsb * (code - 31.5) + lsb / 2 for code in (9, 54, 32)}
        fitted_lsb, fitted_pre = model_bench.offset_fit(offsets)
        self.assertAlmostEqual(fitted_lsb, 1.1, places=9)
        self.assertAlmostEqual(fitted_pre, 3.0, places=9)

    def test_rising_offset_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.offset_fit({9: -25.0, 32: 0.0, 54: 24.0})


class Worst(unittest.TestCase):
    def test_sign_kept_both_orders(self):
        self.assertEqual(model_bench.worst([0.2, -0.5, 0.3]), -0.5)
        self.assertEqual(model_bench.worst([0.3, -0.5, 0.2][::-1]), -0.5)
        self.assertEqual(model_bench.worst([0.6, -0.5]), 0.6)
        self.assertEqual(model_bench.worst([-0.5, 0.6]), 0.6)

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.worst([])


class Readers(unittest.TestCase):
    def test_figures(self):
        text = "Note: x\nfront_2g_ms = 11.2\nquad_p_ua = 3671\n"
        found = model_bench.figures_in(text, ["front_2g_ms", "quad_p_ua"], "deck")
        self.assertEqual(found, {"front_2g_ms": 11.2, "quad_p_ua": 3671.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.figures_in("front_2g_ms = 11.2\n", ["front_2g_ms", "quad_p_ua"], "deck")

    def test_repeated_figure_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.figures_in("a = 1\na = 2\n", ["a"], "deck")

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.figures_in("a = 1.2.3\n", ["a"], "deck")
        with self.assertRaises(MeasureError):
            model_bench.figures_in("a = nan\n", ["a"], "deck")

    def test_pins(self):
        text = "pins_9 = 1.2 5.9E-08 5.9E-08 1.2 5.9E-08 5.9E-08\n"
        self.assertEqual(model_bench.pins_in(text, 9, 0.6, "deck"), 9)
        text = "pins_54 = 5.9E-08 1.2 1.2 5.9E-08 1.2 1.2\n"
        self.assertEqual(model_bench.pins_in(text, 54, 0.6, "deck"), 54)

    def test_short_pins_fail(self):
        with self.assertRaises(MeasureError):
            model_bench.pins_in("pins_9 = 1.2 0 0 1.2 0\n", 9, 0.6, "deck")
        with self.assertRaises(MeasureError):
            model_bench.pins_in("pins_9 = 1.2 0 x 1.2 0 0\n", 9, 0.6, "deck")


class Macro(unittest.TestCase):
    def test_known_gain_and_offsets(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, MACRO_NAMES, macro_rows(gain_db=9.0))
            gain, offsets = model_bench.macro_terms(path)
        self.assertAlmostEqual(gain, 9.0, delta=0.01)
        self.assertAlmostEqual(offsets[9], 25.0, delta=0.01)
        self.assertAlmostEqual(offsets[54], -24.0, delta=0.01)
        self.assertAlmostEqual(offsets[32], -0.1, delta=0.01)

    def test_wrong_code_in_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, MACRO_NAMES, macro_rows(codes={9: 9, 54: 22, 32: 32}))
            with self.assertRaises(MeasureError):
                model_bench.macro_terms(path)

    def test_wrong_rf_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, MACRO_NAMES, macro_rows(rf_hz=6.2e9))
            with self.assertRaises(MeasureError):
                model_bench.macro_terms(path)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = [row[:-1] for row in macro_rows()]
            path = write_table(folder, MACRO_NAMES[:-1], rows)
            with self.assertRaises(MeasureError):
                model_bench.macro_terms(path)


if __name__ == "__main__":
    unittest.main()
