"""Tests of scripts/layout_checks.py on the fixtures of tests/cases/layout."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests" / "cases" / "layout")]

import fixtures  # noqa: E402
import layout_checks  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TEMPLATE = str(ROOT / "template" / "ectal12t.toml")


class LayoutChecks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.layers = layout_checks.kit_layers(PDK_ROOT)

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def measured(self, names, description="{cell}.toml"):
        """Figures of fixtures already written, as a dictionary, and the notes."""
        figures, notes = layout_checks.measure(
            names, self.path("{cell}.gds"), self.path("{cell}.cdl"), self.path(description), TEMPLATE, PDK_ROOT)
        return dict(figures), notes

    def measure(self, *names):
        for name in names:
            fixtures.write(name, self.folder.name, self.layers)
        return self.measured(names)

    def describe(self, name, text):
        fixtures.write(name, self.folder.name, self.layers)
        Path(self.path(f"{name}.toml")).write_text(text)

    def arguments(self):
        """Command-line arguments that point the script at the written fixtures."""
        return ["--layout", self.path("{cell}.gds"), "--schematic", self.path("{cell}.cdl"),
                "--description", self.path("{cell}.toml"), "--template", TEMPLATE]

    def failure(self, names, description="{cell}.toml"):
        with self.assertRaises(layout_checks.Failure) as caught:
            self.measured(names, description)
        return str(caught.exception)

    # spacing just past the limit on each side
    def test_pair_at_199(self):
        figures, _ = self.measure("pair_199")
        self.assertAlmostEqual(figures["spacing_pair_199_um"], 1.99, places=6)

    def test_pair_at_201(self):
        figures, _ = self.measure("pair_201")
        self.assertAlmostEqual(figures["spacing_pair_201_um"], 2.01, places=6)

    def test_vertical_distance_across_rows(self):
        figures, _ = self.measure("across")
        self.assertAlmostEqual(figures["spacing_across_um"], 2.05, places=6)

    def test_joined_diffusion_closer_than_its_node(self):
        figures, notes = self.measure("joined")
        self.assertAlmostEqual(figures["spacing_joined_um"], 1.67, places=6)
        self.assertIn("between f0 and q1", notes[0])

    def test_node_alone_without_its_joined_diffusion(self):
        fixtures.write("joined", self.folder.name, self.layers)
        Path(self.path("alone.toml")).write_text('storage = ["q0", "q1"]\nsensitive = [["q0", "q1"]]\n')
        figures, _ = self.measured(["joined"], "alone.toml")
        self.assertAlmostEqual(figures["spacing_joined_um"], 2.01, places=6)

    # least over unequal pairs, in both orders
    def test_least_of_unequal_pairs_in_both_orders(self):
        for pairs in ('[["a", "b"], ["a", "c"]]', '[["c", "a"], ["b", "a"]]'):
            with self.subTest(pairs=pairs):
                self.describe("unequal", f'storage = ["a", "b", "c"]\nsensitive = {pairs}\n')
                figures, notes = self.measured(["unequal"])
                self.assertAlmostEqual(figures["spacing_unequal_um"], 2.0, places=6)
                self.assertIn("between", notes[0])
                self.assertTrue({"a", "c"} <= set(notes[0].split("between")[1].replace("and", "").split()))

    def test_least_over_cells_in_both_orders(self):
        for order in (["pair_201", "pair_199"], ["pair_199", "pair_201"]):
            with self.subTest(order=order):
                figures, _ = self.measure(*order)
                self.assertAlmostEqual(figures["spacing_pair_199_um"], 1.99, places=6)
                self.assertAlmostEqual(figures["spacing_pair_201_um"], 2.01, places=6)

    # gates and supply links
    def test_bent_gate(self):
        figures, notes = self.measure("bent_gate")
        self.assertEqual(figures["bent_gates"], 1)
        self.assertEqual(len([n for n in notes if "bent gate" in n]), 1)

    def test_straight_gates_count_none(self):
        figures, _ = self.measure("pair_201", "across")
        self.assertEqual(figures["bent_gates"], 0)
        self.assertEqual(figures["inner_supply_links"], 0)

    def test_supply_links_off_the_rails(self):
        figures, _ = self.measure("supply_link")
        self.assertEqual(figures["inner_supply_links"], 2)

    def test_figures_add_up_over_cells(self):
        figures, _ = self.measure("bent_gate", "supply_link")
        self.assertEqual((figures["bent_gates"], figures["inner_supply_links"]), (1, 2))

    # inputs that must fail
    def test_missing_layout(self):
        fixtures.write("pair_201", self.folder.name, self.layers)
        os.remove(self.path("pair_201.gds"))
        message = self.failure(["pair_201"])
        self.assertIn("no layout", message)
        self.assertIn("pair_201.gds", message)

    def test_storage_node_without_label(self):
        fixtures.write("unlabelled", self.folder.name, self.layers)
        self.assertIn("storage node b has no label", self.failure(["unlabelled"]))

    def test_garbled_description(self):
        self.describe("pair_201", 'storage = ["a", "b"\nsensitive = [["a", "b"]]\n')
        self.assertIn("pair_201.toml", self.failure(["pair_201"]))

    def test_pair_of_unknown_node(self):
        self.describe("pair_201", 'storage = ["a"]\nsensitive = [["a", "b"]]\n')
        self.assertIn("b is not a storage node", self.failure(["pair_201"]))

    def test_missing_kit_layers(self):
        with self.assertRaises(layout_checks.Failure) as caught:
            layout_checks.kit_layers(self.folder.name)
        self.assertIn("layers_def.drc", str(caught.exception))

    # the stand-in judgement of the layout rows
    def limits(self, rows):
        path = self.path("limits.toml")
        Path(path).write_text("".join(f'[[spec]]\nname = "{n}"\nfigure = "{f}"\n{bound}\n\n' for n, f, bound in rows))
        return path

    def test_judged_just_past_each_limit(self):
        figures, _ = self.measure("pair_199", "pair_201", "bent_gate")
        rows = [("at_199", "layout.spacing_pair_199_um", "min = 2.0"), ("at_201", "layout.spacing_pair_201_um", "min = 2.0"),
                ("gates", "layout.bent_gates", "max = 0"), ("links", "layout.inner_supply_links", "max = 0")]
        verdicts = layout_checks.judge(list(figures.items()), self.limits(rows), ["pair_199", "pair_201", "bent_gate"])
        self.assertEqual([v for v, _ in verdicts], ["FAIL", "PASS", "FAIL", "PASS"])

    def test_judged_rows_of_unbuilt_and_unmeasured_figures(self):
        rows = [("later", "layout.spacing_absent_um", "min = 2.0"), ("lost", "layout.spacing_pair_201_um", "min = 2.0"),
                ("unknown", "layout.bent_wells", "max = 0"), ("other", "seu.qcrit_min_fC", "min = 20")]
        verdicts = layout_checks.judge([("bent_gates", 0)], self.limits(rows), ["pair_201"])
        self.assertEqual(verdicts, [("OPEN", "later: absent is not built"), ("FAIL", "lost: no figure spacing_pair_201_um"),
                                    ("FAIL", "unknown: no figure bent_wells")])

    def test_judge_refuses_garbled_missing_or_empty_limits(self):
        Path(self.path("garbled.toml")).write_text("[[spec]\nname = 1\n")
        for path in (self.path("garbled.toml"), self.path("absent.toml"),
                     self.limits([("other", "seu.qcrit_min_fC", "min = 20")])):
            with self.assertRaises(layout_checks.Failure) as caught:
                layout_checks.judge([], path, [])
            self.assertIn(Path(path).name, str(caught.exception))

    def test_command_fails_with_the_cause(self):
        for name in ("pair_201", "across"):
            fixtures.write(name, self.folder.name, self.layers)
        os.remove(self.path("across.gds"))
        arguments = self.arguments()
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            self.assertEqual(layout_checks.main(arguments + ["pair_201"]), 0)
            self.assertEqual(layout_checks.main(arguments + ["pair_201", "across"]), 1)
        self.assertIn("spacing_pair_201_um = 2.0100", out.getvalue())
        self.assertIn("across.gds", err.getvalue())

    def test_command_fails_on_a_row_it_judges_unmet(self):
        fixtures.write("pair_199", self.folder.name, self.layers)
        limits = self.limits([("at_199", "layout.spacing_pair_199_um", "min = 2.0")])
        arguments = self.arguments() + ["--limits", limits, "pair_199"]
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(layout_checks.main(arguments), 1)
        self.assertIn("FAIL at_199: spacing_pair_199_um = 1.99, least 2.0", out.getvalue())


if __name__ == "__main__":
    unittest.main()
