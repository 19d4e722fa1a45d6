"""Tests of scripts/shuttle.py, on a stand-in kit for the report and one real DRC run."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = str(ROOT / "scripts" / "shuttle.py")
CASES = ROOT / "tests" / "cases" / "shuttle"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT / "scripts"))

import shuttle  # noqa: E402

METAL1 = (8, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)


def write_gds(path, boxes, top="shuttle_case", children=(), die=True, shapes=()):
    """A GDS of Metal1 boxes in um inside a die 5 um larger, with instances of the named cells left empty.

    SHAPES adds (layer, box) pairs on other layers. The die is drawn from the Metal1 boxes alone.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for box in boxes:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if die and boxes:
        extent = db.DBox()
        for box in boxes:
            extent += db.DBox(*box)
        cell.shapes(layout.layer(*shuttle.DIE_AREA)).insert(extent.enlarged(5, 5))
    for name in children:
        child = layout.create_cell(name)
        child.ghost_cell = True
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return str(path)


class Shuttle(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.block = write_gds(self.path("block.gds"), [(0, 0, 2, 2)])

    def path(self, name):
        return Path(self.folder.name) / name

    def stub_kit(self):
        """A PDK_ROOT whose filler writes the layout through and whose run_drc.py obeys STUB_*."""
        tech = self.path("kit") / shuttle.KIT / "libs.tech/klayout/tech"
        (tech / "scripts").mkdir(parents=True, exist_ok=True)
        (tech / "drc").mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "filler_stub.py", tech / "scripts" / "filler.py")
        shutil.copy(CASES / "run_drc_stub.py", tech / "drc" / "run_drc.py")
        return str(self.path("kit"))

    def run_check(self, *arguments, **environment):
        """Runs the script on the given arguments, with variables set, or unset where None."""
        settings = {**os.environ, "PDK_ROOT": PDK_ROOT, "PYTHON_EXE": sys.executable, **environment}
        folders = ["--out", str(self.path("shuttle")), "--cells", str(self.path("cells"))]
        return subprocess.run([sys.executable, SCRIPT, *arguments, *folders], capture_output=True, text=True,
                              env={name: value for name, value in settings.items() if value is not None})

    def stubbed(self, report=None, exit_code=0, *arguments, **environment):
        """Runs the check on the stand-in kit, whose antenna run writes a clean report unless told otherwise."""
        report = str(CASES / report) if report and not Path(report).is_absolute() else report
        environment = {"STUB_ANTENNA_REPORT": str(CASES / "antenna_clean.lyrdb"), **environment}
        return self.run_check(self.block, *arguments, PDK_ROOT=self.stub_kit(), STUB_REPORT=report,
                              STUB_EXIT=str(exit_code), **environment)

    def antenna(self, report, exit_code=0):
        """Runs the check on a clean main report and the named antenna report, or none."""
        report = str(CASES / report) if report and not Path(report).is_absolute() else report
        return self.stubbed("clean.lyrdb", STUB_ANTENNA_REPORT=report, STUB_ANTENNA_EXIT=str(exit_code))

    def failure(self, run):
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertIn("shuttle: FAILED:", run.stderr)
        return run.stderr

    # reports
    def test_clean_report_passes(self):
        run = self.stubbed("clean.lyrdb")
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        for rule in ("Act.a", "M1.a", "M1.b", "LU.a", "LU.b", "AFil.g"):
            self.assertIn(f"{rule:<28} 0", lines)
        self.assertIn("shuttle: PASSED, no violation of 37 rules", lines)

    def test_one_violation_fails_and_names_its_rule(self):
        run = self.stubbed("one_violation.lyrdb", 1)
        self.assertIn(f"{'M1.b':<28} 1", run.stdout.splitlines())
        self.assertIn("rules violated: M1.b (1)", self.failure(run))

    def test_empty_garbled_or_missing_report_fails(self):
        empty = self.path("empty.lyrdb")
        empty.write_text("")
        cases = {"empty": (str(empty), 0, "unreadable report"),
                 "garbled": ("garbled.lyrdb", 0, "unreadable report"),
                 "missing": (None, 0, "no such report"),
                 "missing after a crash": (None, 1, "run_drc.py exited 1 and wrote no report")}
        for name, (report, exit_code, message) in cases.items():
            with self.subTest(name=name):
                self.assertIn(message, self.failure(self.stubbed(report, exit_code)))

    def test_report_without_a_latch_up_rule_fails(self):
        for rule in shuttle.LATCH_UP:
            with self.subTest(rule=rule):
                text = (CASES / "clean.lyrdb").read_text()
                report = self.path(f"without_{rule}.lyrdb")
                report.write_text(text.replace(f"<name>{rule}</name>", "<name>Act.b</name>"))
                self.assertIn(f"the latch-up rules {rule} did not run", self.failure(self.stubbed(str(report))))

    def test_clean_report_of_a_failed_run_fails(self):
        message = self.failure(self.stubbed("clean.lyrdb", 1))
        self.assertIn("run_drc.py exited 1 although its report has no violation", message)

    def test_unfinished_density_deck_fails(self):
        message = self.failure(self.stubbed("clean.lyrdb", STUB_DECKS="main sg13g2_maximal"))
        self.assertIn("no log of the density deck", message)

    def test_report_table(self):
        run = self.stubbed("one_violation.lyrdb", 1, "--report", str(self.path("shuttle.md")))
        self.failure(run)
        text = self.path("shuttle.md").read_text()
        self.assertTrue(text.startswith("# Shuttle check\n"))
        self.assertIn("It failed with 1 violations.", text)
        self.assertIn("| AFil.g | 0 |\n| LU.a | 0 |\n| LU.b | 0 |\n| M1.b | 1 |\n\n", text)
        self.assertIn("The other 2 rules of the report have none.", text)
        self.assertIn(f"We ran `{Path(sys.executable).name} {SCRIPT} {self.block}", text)

    # antenna deck
    def test_clean_antenna_report_passes_without_a_completion_line(self):
        run = self.stubbed("clean.lyrdb")
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        for rule in shuttle.ANTENNA:
            self.assertIn(f"{rule:<28} 0", lines)
        logs = list(self.path("shuttle").glob("*/antenna/*_antenna.log"))
        self.assertEqual(len(logs), 1)
        self.assertIn("Executing rule Ant.a", logs[0].read_text())
        self.assertNotIn("completed in", logs[0].read_text())

    def test_antenna_report_with_the_logged_rules_alone_fails(self):
        message = self.failure(self.antenna("antenna_partial.lyrdb"))
        self.assertIn("the antenna rules Ant.b_Metal1, Ant.e_Metal1, Ant.b_Metal2,", message)
        self.assertIn("Ant.f_TopVia2 did not run", message)

    def test_antenna_report_without_any_one_rule_fails(self):
        text = (CASES / "antenna_clean.lyrdb").read_text()
        for rule in shuttle.ANTENNA:
            with self.subTest(rule=rule):
                report = self.path(f"without_{rule}.lyrdb")
                report.write_text(text.replace(f"<name>{rule}</name>", "<name>Ant.x</name>"))
                with self.assertRaisesRegex(shuttle.Failure, f"the antenna rules {rule} did not run"):
                    shuttle.antenna_counts(report, 0, "antenna.log")

    def test_antenna_violation_fails(self):
        for exit_code in (1, 0):
            with self.subTest(exit_code=exit_code):
                run = self.antenna("antenna_violation.lyrdb", exit_code)
                self.assertIn(f"{'Ant.b_Metal1':<28} 1", run.stdout.splitlines())
                self.assertIn("rules violated: Ant.b_Metal1 (1)", self.failure(run))

    def test_clean_antenna_report_of_a_failed_run_fails(self):
        run = self.stubbed("clean.lyrdb", 0, "--report", str(self.path("shuttle.md")), STUB_ANTENNA_EXIT="1")
        self.assertIn("run_drc.py --antenna_only exited 1 although its report has no violation", self.failure(run))
        self.assertIn("It failed, because run_drc.py exited with an error.", self.path("shuttle.md").read_text())

    def test_missing_empty_or_garbled_antenna_report_fails(self):
        empty = self.path("empty.lyrdb")
        empty.write_text("")
        cases = {"missing": (None, 0, "run_drc.py --antenna_only exited 0 and wrote no report"),
                 "missing after a crash": (None, 1, "run_drc.py --antenna_only exited 1 and wrote no report"),
                 "empty": (str(empty), 0, "unreadable report"),
                 "garbled": ("garbled.lyrdb", 0, "unreadable report"),
                 "another deck's": ("clean.lyrdb", 0, "the antenna rules Ant.a, Ant.c,")}
        for name, (report, exit_code, message) in cases.items():
            with self.subTest(name=name):
                self.assertIn(message, self.failure(self.antenna(report, exit_code)))

    def test_report_lists_the_antenna_rules(self):
        run = self.stubbed("clean.lyrdb", 0, "--report", str(self.path("shuttle.md")),
                           STUB_ANTENNA_REPORT=str(CASES / "antenna_violation.lyrdb"), STUB_ANTENNA_EXIT="1")
        self.failure(run)
        text = self.path("shuttle.md").read_text()
        self.assertIn("It failed with 1 violations.", text)
        section = text.split("## Antenna rules\n", 1)[1].split("## Run\n", 1)[0]
        rows = [line for line in section.splitlines() if line.startswith("| Ant.")]
        self.assertEqual(rows, [f"| {rule} | {1 if rule == 'Ant.b_Metal1' else 0} |"
                                for rule in shuttle.rule_counts(CASES / "antenna_violation.lyrdb")])
        self.assertEqual(len(rows), 31)
        self.assertRegex(text, r"decks took \d+ s and exited 0, and the antenna run took \d+ s and exited 1\.")

    # inputs and tools
    def test_missing_input_fails(self):
        missing = str(self.path("absent.gds"))
        run = self.run_check(missing, PDK_ROOT=self.stub_kit(), STUB_REPORT=str(CASES / "clean.lyrdb"))
        self.assertIn(f"{missing}: no such file", self.failure(run))

    def test_missing_klayout_fails(self):
        run = self.stubbed("clean.lyrdb", PATH=str(self.path("cells")))
        self.assertIn("klayout is not on PATH", self.failure(run))

    def test_empty_cell_is_taken_from_the_cell_gds(self):
        block = write_gds(self.path("block.gds"), [], children=["shuttle_part"])
        self.path("cells").mkdir()
        write_gds(self.path("cells") / "shuttle_part.gds", [(0, 0, 1, 1)], top="shuttle_part", die=False)
        layout = shuttle.read_layout(block)
        top = shuttle.top_cell(layout, block)
        self.assertEqual(shuttle.merge_cells(layout, top, self.path("cells")), ["shuttle_part"])
        part = layout.cell("shuttle_part")
        self.assertFalse(part.is_ghost_cell())
        self.assertEqual(part.dbbox(), db.DBox(0, 0, 1, 1))

    def test_block_without_die_area_fails(self):
        self.block = write_gds(self.path("block.gds"), [(0, 0, 2, 2)], die=False)
        self.assertIn("no die area on 189/4", self.failure(self.stubbed("clean.lyrdb")))

    def test_die_becomes_the_boundary(self):
        layout = shuttle.read_layout(self.block)
        top = shuttle.top_cell(layout, self.block)
        shuttle.add_boundary(layout, top)
        boundary = db.Region(top.shapes(layout.layer(*shuttle.PR_BOUNDARY)))
        self.assertEqual(boundary.bbox(), db.Box(-5000, -5000, 7000, 7000))

    def test_cell_without_layout_fails(self):
        self.block = write_gds(self.path("block.gds"), [], children=["shuttle_part"])
        message = self.failure(self.stubbed("clean.lyrdb"))
        self.assertIn("cell shuttle_part has no layout in the block", message)

    # the kit's own fill and DRC
    def test_planted_spacing_and_antenna_errors(self):
        # A 0.065 um2 gate whose poly meets a 400 um2 Metal1 plate, 6150 times its area where Ant.b allows 200
        gate = [(ACTIV, (10, 10, 10.5, 10.5)), (GATPOLY, (10.185, 9.7, 10.315, 11.2)),
                (GATPOLY, (10.1, 11, 10.4, 11.3)), (CONT, (10.17, 11.07, 10.33, 11.23))]
        block = write_gds(self.path("spacing.gds"), [(0, 0, 1, 1), (1.1, 0, 2.1, 1), (5, 0, 25, 20)], shapes=gate)
        run = self.run_check(block)
        lines = run.stdout.splitlines()
        self.assertIn(f"{'M1.b':<28} 1", lines)
        self.assertIn(f"{'Ant.b_Metal1':<28} 1", lines)
        self.assertIn(f"{'Ant.a':<28} 0", lines)
        message = self.failure(run)
        self.assertIn("M1.b (1)", message)
        self.assertIn("Ant.b_Metal1 (1)", message)


if __name__ == "__main__":
    unittest.main()
