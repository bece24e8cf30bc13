# ----------------------------------------------------------------------------
# test_sar_bench.py   Tests of the SAR testbench runner
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sar_bench  # noqa: E402


CASES = sar_bench.BENCHES[0][3]
BITS = sar_bench.BENCHES[1][3]

TB_LOG = """mismatch: code sweep 5: landed on 4, best code 5 (offset 1.0 mV)
ran 323 of 323 cases, 32 below and 40 above the trim range
failures = 7
benches/sar_tb.sv:412: $finish called at 14840500 (1ps)
"""

RESET_LOG = """checked 35559 output bits in 439 samples of 9 power-ups
unknown_outputs = 3
"""


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

class ReadLog(unittest.TestCase):

    def test_known_answers(self):
        self.assertEqual(sar_bench.read_log(TB_LOG, "failures", CASES), 7)
        self.assertEqual(sar_bench.read_log(RESET_LOG, "unknown_outputs", BITS), 3)
        self.assertEqual(sar_bench.figure("failures = 0\n", "failures"), 0)

    def test_missing_figure(self):
        text = TB_LOG.replace("failures = 7\n", "")
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.read_log(text, "failures", CASES)

    def test_repeated_figure(self):
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.figure("failures = 0\nfailures = 0\n", "failures")

    def test_garbled_figure(self):
        for value in ("", "x", "-1", "2.5", "7 of 9", "1e3"):
            with self.subTest(value=value), self.assertRaises(sar_bench.BenchError):
                sar_bench.figure(f"failures = {value}\n", "failures")

    def test_other_figure_name(self):
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.figure("failures = 0\ncases = 323\n", "failures")

    def test_short_or_empty_run(self):
        for line in ("ran 322 of 323 cases", "ran 323 of 322 cases", "ran 0 of 0 cases"):
            with self.subTest(line=line), self.assertRaises(sar_bench.BenchError):
                sar_bench.read_log(line + "\nfailures = 0\n", "failures", CASES)
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.read_log("failures = 0\n", "failures", CASES)
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.read_log("checked 0 output bits in 0 samples of 9 power-ups\n"
                               "unknown_outputs = 0\n", "unknown_outputs", BITS)

    def test_fatal_line(self):
        with self.assertRaises(sar_bench.BenchError):
            sar_bench.read_log("FATAL: benches/sar_tb.sv:416:\n" + TB_LOG, "failures", CASES)


# ----------------------------------------------------------------------------
# Whole run, with stand-ins for iverilog and vvp
# ----------------------------------------------------------------------------

IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
  [ "$1" = -o ] && image=$2
  shift
done
[ -n "$FAKE_COMPILE_STATUS" ] && exit "$FAKE_COMPILE_STATUS"
name=${image##*/}
echo "${name%.vvp}" > "$image"
"""

VVP = """#!/bin/sh
name=$(cat "$2")
cat "$FAKE_LOGS/$name.log"
exit "$(cat "$FAKE_LOGS/$name.status")"
"""


class WholeRun(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        root = self.folder.name
        self.tools = os.path.join(root, "tools")
        self.logs = os.path.join(root, "logs")
        os.makedirs(self.tools)
        os.makedirs(self.logs)
        for name, text in (("iverilog", IVERILOG), ("vvp", VVP)):
            path = os.path.join(self.tools, name)
            with open(path, "w") as handle:
                handle.write(text)
            os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        self.environment = {
            "PATH": self.tools + os.pathsep + os.environ["PATH"],
            "SIGNOFF_DIR": os.path.join(root, "run"),
            "FAKE_LOGS": self.logs,
            "FAKE_COMPILE_STATUS": "",
        }

    def logs_for(self, tb_log, reset_log, tb_status=0, reset_status=0):
        for name, text, status in (("sar_tb", tb_log, tb_status),
                                   ("sar_reset_tb", reset_log, reset_status)):
            with open(os.path.join(self.logs, name + ".log"), "w") as handle:
                handle.write(text)
            with open(os.path.join(self.logs, name + ".status"), "w") as handle:
                handle.write(str(status))

    def run_main(self, **changes):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {**self.environment, **changes}), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = sar_bench.main([])
        figures = [line for line in output.getvalue().splitlines() if " = " in line]
        return status, figures

    def test_figures_in_both_orders(self):
        self.logs_for(TB_LOG, RESET_LOG)
        self.assertEqual(self.run_main(), (0, ["failures = 7", "unknown_outputs = 3"]))
        self.logs_for(TB_LOG.replace("= 7", "= 3"), RESET_LOG.replace("= 3", "= 7"))
        self.assertEqual(self.run_main(), (0, ["failures = 3", "unknown_outputs = 7"]))

    def test_failed_compile(self):
        self.logs_for(TB_LOG, RESET_LOG)
        status, figures = self.run_main(FAKE_COMPILE_STATUS="1")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])

    def test_failed_simulation(self):
        for tb_status, reset_status in ((1, 0), (0, 1)):
            with self.subTest(tb_status=tb_status, reset_status=reset_status):
                self.logs_for(TB_LOG, RESET_LOG, tb_status, reset_status)
                status, figures = self.run_main()
                self.assertNotEqual(status, 0)
                self.assertEqual(figures, [])

    def test_log_without_figure(self):
        self.logs_for(TB_LOG, "checked 35559 output bits in 439 samples of 9 power-ups\n")
        status, figures = self.run_main()
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])

    def test_missing_simulator(self):
        self.logs_for(TB_LOG, RESET_LOG)
        os.remove(os.path.join(self.tools, "vvp"))
        status, _ = self.run_main(PATH=self.tools)
        self.assertNotEqual(status, 0)

    def test_no_run_folder(self):
        self.logs_for(TB_LOG, RESET_LOG)
        status, _ = self.run_main(SIGNOFF_DIR="")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
