"""Tests of scripts/verilog_check.py on the model cases in tests/cases/verilog."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = str(ROOT / "scripts" / "verilog_check.py")
CASES = ROOT / "tests" / "cases" / "verilog"
LATCH = str(CASES / "latch.v")
INVERTER = str(CASES / "inverter.v")
PULSE_WIDTH = "$hold(posedge GATE, negedge GATE, 326);"


class VerilogCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.latch = Path(LATCH).read_text()

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def write(self, name, text):
        Path(self.path(name)).write_text(text)
        return self.path(name)

    def latch_with(self, old, new):
        self.assertIn(old, self.latch)
        return self.write("latch.v", self.latch.replace(old, new))

    def run_check(self, *arguments, **environment):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              env={**os.environ, **environment})

    def failure(self, *arguments, **environment):
        run = self.run_check(*arguments, **environment)
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertEqual(run.stdout, "")
        self.assertTrue(run.stderr.startswith("verilog-check: FAILED: "), run.stderr)
        return run.stderr

    # clean models
    def test_clean_latch_and_inverter(self):
        run = self.run_check(LATCH, INVERTER)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stderr, "")
        self.assertEqual(run.stdout.splitlines(), [
            f"{LATCH}: Yosys and Icarus read module latch clean (Icarus noted 3 timing checks as unsupported)",
            f"{INVERTER}: Yosys and Icarus read module inverter clean (Icarus noted 0 timing checks as unsupported)",
        ])

    # models that Yosys refuses or warns about
    def test_pulse_width_as_width(self):
        for width in ("$width(posedge GATE, 326);", "$width(posedge GATE, 326, 0, );"):
            with self.subTest(width=width):
                model = self.latch_with(PULSE_WIDTH, width)
                message = self.failure(model)
                self.assertIn(f"{model}: yosys exited with status 1", message)
                self.assertIn(f"  {model}:13: ERROR: syntax error, unexpected ')'", message)

    def test_decimal_delay(self):
        model = self.latch_with("(D => Q) = (380, 603);", "(D => Q) = (380.5, 603);")
        message = self.failure(model)
        self.assertIn(f"{model}: yosys printed warnings or errors\n", message)
        self.assertIn(f"  {model}:9: Warning: Replacing floating point parameter $specify$1.T_RISE_MIN = 380.500000 "
                      "with string.", message)

    def test_garbled_models(self):
        lines = self.latch.splitlines(keepends=True)
        garbled = {"cut.v": "".join(lines[:lines.index("  specify\n") + 2]),
                   "open.v": self.latch.replace("endmodule\n", "")}
        for name, text in garbled.items():
            with self.subTest(name=name):
                model = self.write(name, text.replace("module latch", f"module {Path(name).stem}"))
                self.assertIn("ERROR: syntax error, unexpected end of file", self.failure(model))

    def test_module_named_apart_from_file(self):
        model = self.write("ectal_dice_1.v", self.latch)
        self.assertIn("ERROR: Module `ectal_dice_1' not found!", self.failure(model))

    # models that Yosys reads clean and Icarus does not
    def test_path_from_output_to_input(self):
        model = self.latch_with("(D => Q)", "(Q => D)")
        message = self.failure(model)
        self.assertIn(f"{model}: iverilog exited with status 2, iverilog printed warnings or errors", message)
        self.assertIn(f"  {model}:9: error: Path destination D must be an output or inout port.", message)
        self.assertNotIn("Timing checks are not supported", message)
        self.assertNotIn("yosys", message)

    def test_systemverilog_literal(self):
        inverter = Path(INVERTER).read_text().replace("not (Y, A);", "assign Y = A ^ '1;")
        model = self.write("inverter.v", inverter)
        message = self.failure(model)
        self.assertIn(f"{model}: iverilog printed warnings or errors\n", message)
        self.assertIn(f"  {model}:6: warning: Using SystemVerilog 'N bit vector.", message)

    # inputs that must fail before the tools run
    def test_missing_file(self):
        self.assertIn(f"{self.path('absent.v')}: No such file or directory", self.failure(LATCH, self.path("absent.v")))

    def test_no_file(self):
        self.assertIn("no Verilog file given", self.failure())

    def test_tools_not_on_path(self):
        folder = Path(self.path("bin"))
        folder.mkdir()
        self.assertIn("yosys is not on PATH", self.failure(LATCH, PATH=str(folder)))
        yosys = folder / "yosys"
        yosys.write_text("#!/bin/sh\nexit 0\n")
        yosys.chmod(0o755)
        self.assertIn("iverilog is not on PATH", self.failure(LATCH, PATH=str(folder)))


if __name__ == "__main__":
    unittest.main()
