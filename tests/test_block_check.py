"""Tests of scripts/block_check.py on small databases that OpenROAD makes from tests/cases/block."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = str(ROOT / "scripts" / "block_check.py")
NETLIST = str(ROOT / "tests" / "cases" / "block" / "chain.v")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

sys.path.insert(0, str(ROOT / "scripts"))

import block_check  # noqa: E402

# Taps every 22 sites in the first and last rows leave 20 free, one more than the DICE's 19,
# and every 20 sites leave 18, one site short.
ROOMY = 10.56
TIGHT = 9.6


def make_database(path, distance, removed=None):
    lines = [f"read_lef {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"]
    lines += [f"read_lef {lef}" for lef in sorted((ROOT / "lef").glob("*.lef"))]
    lines += [f"read_verilog {NETLIST}", "link_design chain",
              "initialize_floorplan -site ectal_site -die_area {0 0 40.32 20.16} -core_area {0 0 40.32 20.16}",
              f"tapcell -distance {distance} -tapcell_master ectal_tap"]
    if removed:
        lines.append(f"odb::dbInst_destroy [[ord::get_db_block] findInst {removed}]")
    lines.append(f"write_db {path}")
    script = Path(path).with_suffix(".tcl")
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    if run.returncode != 0 or not Path(path).is_file():
        raise RuntimeError(f"openroad could not make {path}:\n{run.stdout}{run.stderr}")


class BlockCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        cls.roomy, cls.tight, cls.without = (str(folder / name) for name in ("roomy.odb", "tight.odb", "without.odb"))
        make_database(cls.roomy, ROOMY)
        make_database(cls.tight, TIGHT)
        make_database(cls.without, ROOMY, removed="latch")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def write(self, name, text):
        Path(self.path(name)).write_text(text)
        return self.path(name)

    def run_check(self, *arguments, **environment):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              env={**os.environ, **environment})

    def failure(self, *arguments, **environment):
        run = self.run_check(*arguments, **environment)
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertTrue(run.stderr.startswith("block-check: FAILED: "), run.stderr)
        return run.stderr

    def stub(self, text):
        """A folder holding a stand-in openroad that prints the given text."""
        folder = Path(self.path("stub"))
        folder.mkdir(exist_ok=True)
        openroad = folder / "openroad"
        openroad.write_text(f"#!/bin/sh\nprintf '{text}'\n")
        openroad.chmod(0o755)
        return f"{folder}:{os.environ['PATH']}"

    # a kept block
    def test_every_instance_kept_with_room_between_taps(self):
        run = self.run_check(NETLIST, self.roomy)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        self.assertEqual(lines[0], f"{NETLIST}: all 3 instances kept in {self.roomy}")
        self.assertEqual(lines[1], "least room between taps 9.6 um in row ROW_0, widest cell ectal_dice_1 9.12 um")
        self.assertIn("| ectal_dice_1 | 1 | 1 | 0 |", lines)
        self.assertIn("| ectal_tap | 0 | 9 | 9 |", lines)

    # lost and changed instances
    def test_removed_instance(self):
        message = self.failure(NETLIST, self.without)
        self.assertIn(f"1 of 3 instances of {NETLIST} are not kept", message)
        self.assertIn("  latch (ectal_dice_1) is not in the database", message)

    def test_instance_of_another_cell(self):
        netlist = self.write("chain.v", Path(NETLIST).read_text().replace("ectal_buf_2 output_buffer", "ectal_inv_1 output_buffer"))
        self.assertIn("  output_buffer is ectal_buf_2 in the database and ectal_inv_1 in the netlist",
                      self.failure(netlist, self.roomy))

    # room between taps
    def test_taps_one_site_short_of_the_widest_cell(self):
        self.assertIn("taps in row ROW_0 leave 8640 units between them, less than the 9120 of ectal_dice_1",
                      self.failure(NETLIST, self.tight))

    def test_room_at_and_below_the_widest_cell_in_both_row_orders(self):
        masters = {"tap": (2, "CORE"), "wide": (19, "CORE"), "narrow": (1, "CORE"), "pad": (50, "PAD")}
        rows = [("near", 0, 100, 0), ("far", 0, 100, 10)]

        def taps(first, second):
            return [("a", "tap", 0, 2, 0), ("b", "tap", 2 + first, 4 + first, 0),
                    ("c", "tap", 0, 2, 10), ("d", "tap", 2 + second, 4 + second, 10)]

        self.assertEqual(block_check.tap_room(rows, taps(19, 25), masters, "tap"), (19, "near", 19, "wide"))
        self.assertEqual(block_check.tap_room(rows, taps(25, 19), masters, "tap"), (19, "far", 19, "wide"))
        for first, second in ((18, 25), (25, 18)):
            with self.subTest(first=first, second=second):
                with self.assertRaises(block_check.Failure):
                    block_check.tap_room(rows, taps(first, second), masters, "tap")
        with self.assertRaises(block_check.Failure):
            block_check.tap_room(rows, taps(25, 25)[:1], masters, "tap")

    # the page's table
    def test_page_table_equal_and_one_count_off(self):
        written = self.run_check(NETLIST, self.roomy).stdout.splitlines()[2:]
        page = self.write("page.md", "# Block\n\n" + "\n".join(written) + "\n\nText.\n")
        self.assertEqual(self.run_check(NETLIST, self.roomy, "--page", page).returncode, 0)
        off = self.write("off.md", Path(page).read_text().replace("| ectal_tap | 0 | 9 | 9 |", "| ectal_tap | 0 | 8 | 8 |"))
        self.assertIn(f"{off}: the counts table differs", self.failure(NETLIST, self.roomy, "--page", off))
        bare = self.write("bare.md", "# Block\n")
        self.assertIn("no table headed", self.failure(NETLIST, self.roomy, "--page", bare))

    # missing and garbled inputs
    def test_garbled_netlists(self):
        text = Path(NETLIST).read_text()
        garbled = {"assign.v": text.replace("endmodule", "assign Q = D;\nendmodule"),
                   "twice.v": text.replace("ectal_buf_2 output_buffer", "ectal_buf_2 latch"),
                   "open.v": text.replace("endmodule", ""),
                   "empty.v": "module chain (D);\n  input D;\nendmodule\n",
                   "positional.v": text.replace(".A(stored), .X(Q)", "stored, Q")}
        for name, netlist in garbled.items():
            with self.subTest(name=name):
                self.failure(self.write(name, netlist), self.roomy)

    def test_missing_files(self):
        self.assertIn("No such file or directory", self.failure(self.path("absent.v"), self.roomy))
        self.assertIn("no such database", self.failure(NETLIST, self.path("absent.odb")))

    def test_openroad_missing_or_garbled(self):
        empty = Path(self.path("empty"))
        empty.mkdir()
        self.assertIn("openroad is not on PATH", self.failure(NETLIST, self.roomy, PATH=str(empty)))
        garbled = self.stub("block-check: units 1000\\nblock-check: inst latch\\nblock-check: end\\n")
        self.assertIn("unreadable listing", self.failure(NETLIST, self.roomy, PATH=garbled))
        cut = self.stub("block-check: units 1000\\n")
        self.assertIn("before listing", self.failure(NETLIST, self.roomy, PATH=cut))


if __name__ == "__main__":
    unittest.main()
