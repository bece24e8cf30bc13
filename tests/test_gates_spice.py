# ----------------------------------------------------------------------------
# test_gates_spice.py   Tests of the gate netlist writer
# ----------------------------------------------------------------------------
import contextlib
import io
import json
import os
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
"""

MODELS = """\
.model gate_sense adc_bridge
.model gate_drive dac_bridge
.model d_inverter_gate d_inverter
.model d_nand_gate d_nand
.model d_dff_gate d_dff
.model d_pullup_gate d_pullup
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

    def write(self, data, style, ports="clk=CLK d=D q=Q"):
        path = os.path.join(self.folder.name, "net.json")
        with open(path, "w") as handle:
            json.dump(data, handle)
        argv = [path, self.cells, "--top", "top", "--ports", ports, "--style", style,
                "--models", self.models, "--supply", "VDDL", "--title", "top.spice    test"]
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
        self.assertIn("clk_d n_auto_n d_inverter_gate", text)
        # active-low reset inverted, data before clock
        self.assertIn("d_d n_auto_n null ~n_bit6 q_d null d_dff_gate", text)
        self.assertIn("n_bit6 d_pullup_gate", text)

    def test_inverted_input_of_a_b_cell(self):
        cells = {"a": {"type": "sg13g2_nand2b_1",
                       "connections": {"A_N": [2], "B": [3], "Y": [4]}}}
        status, text = self.write(netlist(cells), "logic")
        self.assertEqual(status, 0)
        self.assertIn("[~clk_d d_d] q_d d_nand_gate", text)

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
