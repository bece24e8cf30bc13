# ----------------------------------------------------------------------------
# test_gates_spice.py   Tests of the gate netlist writer
# ----------------------------------------------------------------------------
import contextlib
import io
import json
import math
import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import gates_spice  # noqa: E402

CELLS = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
.ends
"""

MODELS = """\
.model gate_sense adc_bridge
.model gate_drive dac_bridge
.model inv_1_cell d_inverter
.model nand2b_1_pin d_nand
.model dfrbpq_1_pin d_dff
.model tiehi_cell d_pullup
.model d_and_inner d_and
.model a21oi_1_pin d_nor
"""


def netlist(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]},
                      "d": {"direction": "input", "bits": [3]},
                      "q": {"direction": "output", "bits": [4]}}
    return {"modules": {"top": {
        "ports": ports,
        "cells": cells,
        "netnames": {"clk": {"bits": [2]}, "d": {"bits": [3]}, "q": {"bits": [4]},
                     "$auto$n": {"hide_name": 1, "bits": [5]}},
    }}}


FLOP = {
    "a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [5]}},
    "b": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [5], "D": [3], "RESET_B": [6], "Q": [4]}},
    "c": {"type": "sg13g2_tiehi", "connections": {"L_HI": [6]}},
}


class WriterTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.cells = os.path.join(self.folder.name, "cells.spice")
        self.models = os.path.join(self.folder.name, "models.spice")
        with open(self.cells, "w") as handle:
            handle.write(CELLS)
        with open(self.models, "w") as handle:
            handle.write(MODELS)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, data, style, ports="clk=CLK d=D q=Q", extra=()):
        path = os.path.join(self.folder.name, "net.json")
        with open(path, "w") as handle:
            json.dump(data, handle)
        argv = [path, self.cells, "--top", "top", "--ports", ports, "--style", style,
                "--models", self.models, "--supply", "VDDL", "--title", "top.spice    test",
                *extra]
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = gates_spice.main(argv)
        return status, output.getvalue()

    def test_cells_follow_the_kit_pin_order(self):
        status, text = self.write(netlist(FLOP), "cells")
        self.assertEqual(status, 0)
        self.assertIn(".subckt top CLK D Q VDDL VSS", text)
        # the flop's pins in the kit's order Q CLK D RESET_B, not the netlist's
        self.assertIn("Q n_auto_n D", text)
        self.assertRegex(text, r"X\d+ Q n_auto_n D n_bit6 VDDL VSS sg13g2_dfrbpq_1")

    def test_logic_keeps_the_function(self):
        status, text = self.write(netlist(FLOP), "logic")
        self.assertEqual(status, 0)
        self.assertIn("ASENSE [CLK D] [clk_d d_d] gate_sense", text)
        self.assertIn("ADRIVE [q_d] [Q] gate_drive", text)
        self.assertIn("clk_d n_auto_n inv_1_cell", text)
        # active-low reset inverted, data before clock, the pin's own model
        self.assertIn("d_d n_auto_n null ~n_bit6 q_d null dfrbpq_1_pin", text)
        self.assertIn("n_bit6 tiehi_cell", text)

    def test_inverted_input_of_a_b_cell(self):
        cells = {"a": {"type": "sg13g2_nand2b_1",
                       "connections": {"A_N": [2], "B": [3], "Y": [4]}}}
        status, text = self.write(netlist(cells), "logic")
        self.assertEqual(status, 0)
        self.assertIn("[~clk_d d_d] q_d nand2b_1_pin", text)

    def test_only_the_output_primitive_carries_the_delay(self):
        cells = {"a": {"type": "sg13g2_a21oi_1",
                       "connections": {"A1": [2], "A2": [3], "B1": [5], "Y": [4]}}}
        status, text = self.write(netlist(cells), "logic")
        self.assertEqual(status, 0)
        self.assertIn("A1_0 [clk_d d_d] g1_a d_and_inner", text)
        self.assertIn("A1_1 [g1_a n_auto_n] q_d a21oi_1_pin", text)

    def test_model_missing_from_the_file_fails(self):
        cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}}
        status, _ = self.write(netlist(cells), "logic")
        # an inverter on a pin needs inv_1_pin, which the file lacks
        self.assertNotEqual(status, 0)

    def test_reset_skew_delays_each_flop(self):
        status, text = self.write(netlist(FLOP), "logic",
                                  extra=["--reset-skew", "--name", "top_skewed"])
        self.assertEqual(status, 0)
        self.assertIn(".subckt top_skewed CLK D Q VDDL VSS stride=1 flip=0 skew=0", text)
        self.assertIn("A2_skew ~n_bit6 g2_reset reset_skew_0", text)
        self.assertIn("d_d n_auto_n null g2_reset q_d null dfrbpq_1_pin", text)
        self.assertIn(".model reset_skew_0 d_buffer", text)
        self.assertTrue(text.rstrip().endswith(".ends top_skewed"))

    def test_reset_skew_patterns(self):
        # flop 5 (binary 101) is late at strides 1 and 4 with flip 0, and at
        # stride 2 with flip 1, read from the written expression itself
        line = gates_spice.skew_models(6)[5]
        match = re.search(r"rise_delay=\{(.+?)\} fall_delay=\{(.+?)\}$", line)
        self.assertIsNotNone(match)
        self.assertEqual(match.group(1), match.group(2))
        expression = match.group(1).replace("1p", "1e-12")
        for stride, flip, late in ((1, 0, 1), (2, 0, 0), (4, 0, 1), (8, 0, 0),
                                   (1, 1, 0), (2, 1, 1), (4, 1, 0), (8, 1, 1)):
            delay = eval(expression, {"floor": math.floor, "abs": abs},
                         {"stride": stride, "flip": flip, "skew": 50e-12})
            self.assertAlmostEqual(delay, 1e-12 + 50e-12 * late, delta=1e-15,
                                   msg=f"stride {stride} flip {flip}")

    def test_reset_skew_needs_logic_style(self):
        status, _ = self.write(netlist(FLOP), "cells", extra=["--reset-skew"])
        self.assertNotEqual(status, 0)

    def test_cell_without_a_function_fails(self):
        cells = {"a": {"type": "sg13g2_mux4_1", "connections": {"A0": [2], "X": [4]}}}
        status, _ = self.write(netlist(cells), "logic")
        self.assertNotEqual(status, 0)

    def test_cell_missing_from_the_kit_fails(self):
        cells = {"a": {"type": "sg13g2_nor2_1", "connections": {"A": [2], "B": [3], "Y": [4]}}}
        status, _ = self.write(netlist(cells), "cells")
        self.assertNotEqual(status, 0)

    def test_unlisted_port_fails(self):
        status, _ = self.write(netlist(FLOP), "cells", ports="clk=CLK q=Q")
        self.assertNotEqual(status, 0)

    def test_constant_on_a_pin_fails(self):
        cells = dict(FLOP)
        cells["b"] = {"type": "sg13g2_dfrbpq_1",
                      "connections": {"CLK": [5], "D": [3], "RESET_B": ["1"], "Q": [4]}}
        status, _ = self.write(netlist(cells), "cells")
        self.assertNotEqual(status, 0)

    def test_open_pin_fails(self):
        cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
        status, _ = self.write(netlist(cells), "cells")
        self.assertNotEqual(status, 0)

    def test_garbled_netlist_fails(self):
        path = os.path.join(self.folder.name, "net.json")
        with open(path, "w") as handle:
            handle.write("{not json")
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            status = gates_spice.main([path, self.cells, "--top", "top", "--ports", "q=Q",
                                       "--title", "t"])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
