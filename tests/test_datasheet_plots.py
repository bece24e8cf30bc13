# ----------------------------------------------------------------------------
# test_datasheet_plots.py   Tests of the datasheet data extraction
# ----------------------------------------------------------------------------

import csv
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import datasheet_plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(spec, drop=None, garble=False):
    for corner in datasheet_plots.CORNERS:
        sweep = "".join(f"rf_sweep {2 + step:.2f} GHz {9.0 - 0.1 * step:.4f} dB\n" for step in range(9))
        sweep += "".join(f"if_sweep {mhz:.0f} MHz {9.0 - mhz / 1000:.4f} dB\n" for mhz in (10, 500, 1000))
        if garble and corner == "tt":
            sweep = sweep.replace("rf_sweep 3.00 GHz 8.9000", "rf_sweep 3.00 GHz eight")
        write(os.path.join(spec, "model", corner, "model_bench.log"), "model_gain_db = 9\n" + sweep)
        write(os.path.join(spec, "conversion", corner, "post.log"),
              "gain_6g_db = 9.2\ngain_2g_db = 9.4\ngain_10g_db = 8.8\ngain_if1g_db = 9.0\n")
        write(os.path.join(spec, "s11", corner, "s11.dat"),
              " frequency s11_db\n 2e9 -22\n 6e9 -20\n 1e10 -19\n")
        for seed in (1, 2, 10):
            write(os.path.join(spec, "mixer", f"{corner}_sample_{seed}", "post.log"),
                  f"offset_pre_mv = {seed * 1.5}\noffset_post_mv = {-seed * 0.1}\n")
    write(os.path.join(spec, "compression", "tt", "post.log"),
          "ip1db_dbm = -3.3\ngain_m30dbm_db = 9.18\ngain_m4dbm_db = 8.5\ngain_m2p5dbm_db = 7.6\n"
          "gain_0dbm_db = 5.36\n")
    if drop:
        os.remove(os.path.join(spec, *drop))


def rows(folder, name):
    with open(os.path.join(folder, f"{name}.csv")) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


class Extract(unittest.TestCase):
    def test_known_run(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, out = os.path.join(folder, "spec"), os.path.join(folder, "data")
            make_run(spec)
            datasheet_plots.extract(spec, out, "abc1234")
            gain = rows(out, "gain_rf")
            points = [r for r in gain if r["corner"] == "fast_hot" and r["source"] == "transistors"]
            self.assertEqual([(float(r["rf_ghz"]), float(r["gain_db"])) for r in points],
                             [(2, 9.4), (6, 9.2), (10, 8.8)])
            model = [r for r in gain if r["corner"] == "tt" and r["source"] == "model"]
            self.assertEqual(len(model), 9)
            self.assertAlmostEqual(float(model[1]["gain_db"]), 8.9)
            intermediate = [r for r in rows(out, "gain_if") if r["source"] == "transistors"]
            self.assertIn(("1000", "9.0"), [(r["if_mhz"], r["gain_db"]) for r in intermediate])
            offsets = [r for r in rows(out, "offsets") if r["corner"] == "slow_cold"]
            self.assertEqual([int(r["seed"]) for r in offsets], [1, 10, 2])
            self.assertEqual(float(offsets[1]["offset_pre_mv"]), 15.0)
            self.assertEqual(float(offsets[1]["offset_post_mv"]), -1.0)
            power = [(float(r["pin_dbm"]), float(r["gain_db"])) for r in rows(out, "compression")]
            self.assertEqual(power, [(-30, 9.18), (-4, 8.5), (-2.5, 7.6), (0, 5.36)])
            with open(os.path.join(out, "s11.csv")) as handle:
                self.assertIn("abc1234", handle.readline())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = os.path.join(folder, "spec")
            make_run(spec, drop=("conversion", "slow_cold", "post.log"))
            with self.assertRaises(DataError):
                datasheet_plots.extract(spec, os.path.join(folder, "data"), "abc1234")

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = os.path.join(folder, "spec")
            make_run(spec, garble=True)
            with self.assertRaises(DataError):
                datasheet_plots.extract(spec, os.path.join(folder, "data"), "abc1234")


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = self.folder.name
        write(os.path.join(self.spec, "limits.toml"),
              '[[spec]]\nname = "gain"\nfigure = "b.g"\nmin = 6\nunit = "dB"\nabout = "Gain"\n'
              '[[spec]]\nname = "slack"\nfigure = "f.s"\nmin = 0\nunit = "ns"\nabout = "Slack"\n')

    def tearDown(self):
        self.folder.cleanup()

    def test_ranges_by_corner(self):
        write(os.path.join(self.spec, "values.csv"),
              "row,where,value,unit,netlist\ngain,tt sample 1,9.5,dB,x\ngain,tt sample 2,9.1,dB,x\n"
              "gain,fast_hot,8.4,dB,x\n")
        text = datasheet_plots.results_table(self.spec, [os.path.join(self.spec, "limits.toml")])
        self.assertIn("| Gain | at least 6 dB | 9.1 to 9.5 |  | 8.4 |", text)
        self.assertIn("| Slack | at least 0 ns | not measured in this run |", text)

    def test_unknown_corner_fails(self):
        write(os.path.join(self.spec, "values.csv"),
              "row,where,value,unit,netlist\ngain,typical,9.5,dB,x\n")
        with self.assertRaises(DataError):
            datasheet_plots.results_table(self.spec, [os.path.join(self.spec, "limits.toml")])


if __name__ == "__main__":
    unittest.main()
