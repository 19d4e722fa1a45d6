"""Tests of scripts/lef_check.py on copies of the committed LEF views."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = str(ROOT / "scripts" / "lef_check.py")
SITE = str(ROOT / "lef" / "ectal_site.lef")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


class LefCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        committed = (ROOT / "lef" / "ectal_inv_1.lef").read_text()
        self.clean = re.sub(r"^MACRO (\S+)\s*;", r"MACRO \1", committed, flags=re.M)

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def write(self, name, text):
        Path(self.path(name)).write_text(text)
        return self.path(name)

    def run_check(self, *arguments, **environment):
        """Runs the script with the given variables set, or unset where None."""
        settings = {**os.environ, "PDK_ROOT": PDK_ROOT, **environment}
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              env={name: value for name, value in settings.items() if value is not None})

    def failure(self, *arguments, **environment):
        run = self.run_check(*arguments, **environment)
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertIn("lef-check: FAILED:", run.stderr)
        return run.stderr

    def stub(self, text):
        """A folder holding a stand-in openroad that prints the given text."""
        folder = Path(self.path("stub"))
        folder.mkdir()
        openroad = folder / "openroad"
        openroad.write_text(f"#!/bin/sh\nprintf '{text}'\n")
        openroad.chmod(0o755)
        return str(folder)

    # clean reads
    def test_clean_cell_with_its_site(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        run = self.run_check(SITE, cell)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stderr, "")
        self.assertEqual(run.stdout.splitlines(),
                         [f"{SITE}: read, site ectal_site", f"{cell}: read, macro ectal_inv_1"])

    # files that OpenROAD refuses or warns about
    def test_semicolon_after_macro_name(self):
        cell = self.write("ectal_inv_1.lef", re.sub(r"^MACRO (\S+)", r"MACRO \1 ;", self.clean, flags=re.M))
        message = self.failure(SITE, cell)
        self.assertIn("LEFPARS-1", message)
        self.assertIn("at line 8, on token ;", message)
        self.assertIn(f"[ERROR ODB-0292] LEF data from {cell} is discarded", message)

    def test_garbled_cells(self):
        lines = self.clean.splitlines(keepends=True)
        inside_pin = next(i for i, line in enumerate(lines) if line.strip() == "PIN Y") + 4
        garbled = {"cut.lef": "".join(lines[:inside_pin]),
                   "junk.lef": self.clean.replace("USE SIGNAL ;", "USE SIGNAL ; BOGUS 3 ;", 1)}
        for name, text in garbled.items():
            with self.subTest(name=name):
                cell = self.write(name, text)
                message = self.failure(SITE, cell)
                self.assertIn(f"LEF data from {cell} is discarded", message)

    def test_cell_without_its_site(self):
        message = self.failure(self.write("ectal_inv_1.lef", self.clean))
        self.assertIn("[WARNING ODB-0186] macro ectal_inv_1 references unknown site ectal_site", message)

    # inputs that must fail before OpenROAD runs
    def test_missing_cell(self):
        message = self.failure(SITE, self.path("absent.lef"))
        self.assertIn("absent.lef", message)

    def test_missing_tech(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        message = self.failure("--tech", self.path("nokit_tech.lef"), SITE, cell)
        self.assertIn("nokit_tech.lef: no such tech LEF", message)

    def test_no_kit_without_tech(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        self.assertIn("PDK_ROOT is not set", self.failure(SITE, cell, PDK_ROOT=None))

    def test_openroad_not_on_path(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        Path(self.path("bin")).mkdir()
        self.assertIn("openroad is not on PATH", self.failure(SITE, cell, PATH=self.path("bin")))

    def test_lef_without_macro_or_site(self):
        header = self.clean.split("MACRO")[0] + "END LIBRARY\n"
        message = self.failure(SITE, self.write("empty.lef", header))
        self.assertIn("empty.lef: no MACRO and no SITE", message)

    # a stand-in openroad for runs the real one does not give
    def test_script_cut_short(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        message = self.failure(SITE, cell, PATH=self.stub("lef-check: site ectal_site\\n"))
        self.assertIn("the Tcl script stopped before its end", message)

    def test_macro_absent_from_database(self):
        cell = self.write("ectal_inv_1.lef", self.clean)
        message = self.failure(SITE, cell, PATH=self.stub("lef-check: site ectal_site\\nlef-check: end\\n"))
        self.assertIn(f"{cell}: macro ectal_inv_1", message)
        self.assertNotIn("site ectal_site", message)


if __name__ == "__main__":
    unittest.main()
