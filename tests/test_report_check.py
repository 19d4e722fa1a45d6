"""Tests of scripts/report_check.py on hand-made reports and the layout fixtures."""

import copy
import hashlib
import io
import json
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
import report_check  # noqa: E402
from layout_checks import Failure  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TEMPLATE = str(ROOT / "template" / "ectal12t.toml")


def nearest(um, pair="a b", nets=("a", "b")):
    return {"um": um, "pair": pair, "nets": list(nets)}


def solve(role, status):
    return {"model": f"cell.{role}", "role": role, "status": status, "variables": 10, "constraints": 5,
            "deterministic_s": 0.1}


REPORT = {
    "cell": "pair_201", "stage": "routed", "sites": 19, "sites_without_pairs": 18, "grid_nm": 5,
    "solves": [solve("width", "OPTIMAL"), solve("width without pairs", "OPTIMAL"), solve("order", "FEASIBLE"),
               solve("route", "OPTIMAL")],
    "nearest_in_model": nearest(2.0), "nearest_as_drawn": nearest(2.01), "orders_tried": 1,
    "routed_at_sites": 19, "rounds": 3, "metal1_nets": ["CLK", "VDD", "VSS", "a", "b"], "metal2_nets": [],
    "gds": {"path": "pair_201.gds", "sha256": ""},
}


def report(**changes):
    out = copy.deepcopy(REPORT)
    out.update(changes)
    return out


class Judgements(unittest.TestCase):
    def fails(self, check, *arguments):
        with self.assertRaises(Failure) as caught:
            check(*arguments)
        return str(caught.exception)

    # drawn spacing just past sensitive_spacing
    def test_drawn_spacing_just_below_fails_named(self):
        message = self.fails(report_check.check_spacing, report(nearest_as_drawn=nearest(1.995, "q0 q3", ("f0n", "q3"))), 2.0, True)
        self.assertIn("diffusions f0n and q3 of pair q0 q3 stand 1.9950 um apart", message)
        self.assertIn("closer than sensitive_spacing", message)

    def test_drawn_spacing_at_the_limit_passes(self):
        notes = report_check.check_spacing(report(nearest_as_drawn=nearest(2.0)), 2.0, True)
        self.assertIn("2.0000 um apart as drawn", notes[0])

    def test_sensitive_cell_without_a_drawn_pair_fails(self):
        self.assertIn("no nearest", self.fails(report_check.check_spacing, report(nearest_as_drawn=None), 2.0, True))
        self.assertEqual(report_check.check_spacing(report(nearest_as_drawn=None), 2.0, False), [])

    # the model's figure bounds the drawn one
    def test_model_just_above_the_drawing_fails(self):
        message = self.fails(report_check.check_model_bound, report(nearest_in_model=nearest(2.0101)))
        self.assertIn("more than 2.0100 um as drawn", message)

    def test_model_equal_to_the_drawing_passes(self):
        report_check.check_model_bound(report(nearest_in_model=nearest(2.01)))

    def test_pair_in_only_one_of_model_and_drawing_fails(self):
        for changes in ({"nearest_in_model": None}, {"nearest_as_drawn": None}):
            self.assertIn("only one", self.fails(report_check.check_model_bound, report(**changes)))

    # the layout bench against the drawn figure, to the 5 nm grid, above and below
    def test_bench_within_the_grid_passes(self):
        for bench in (2.015, 2.005):
            report_check.check_bench(report(), bench)

    def test_bench_just_past_the_grid_fails(self):
        for bench in (2.0151, 2.0049):
            self.assertIn("more than the 0.005 um grid apart", self.fails(report_check.check_bench, report(), bench))

    def test_bench_without_a_drawn_pair_fails(self):
        self.assertIn("no drawn pair", self.fails(report_check.check_bench, report(nearest_as_drawn=None), 2.01))

    # solves
    def test_width_solves_must_be_optimal(self):
        for role in ("width", "width without pairs"):
            solves = [solve(role, "FEASIBLE"), solve("order", "FEASIBLE")]
            self.assertIn(f"{role} solve cell.{role} ended FEASIBLE", self.fails(report_check.check_solves, report(solves=solves)))

    def test_decisions_take_feasible_and_refuse_unknown(self):
        report_check.check_solves(report(solves=[solve("width", "OPTIMAL"), solve("route", "FEASIBLE")]))
        message = self.fails(report_check.check_solves, report(solves=[solve("width", "OPTIMAL"), solve("route", "UNKNOWN")]))
        self.assertIn("ended UNKNOWN", message)

    def test_solve_of_an_unknown_role_fails(self):
        message = self.fails(report_check.check_solves, report(solves=[solve("width", "OPTIMAL"), solve("share", "OPTIMAL")]))
        self.assertIn("unknown role share", message)

    def test_placed_cell_without_a_width_solve_fails(self):
        self.assertIn("no width solve", self.fails(report_check.check_solves, report(solves=[solve("order", "OPTIMAL")])))

    def test_garbled_solve_fails(self):
        self.assertIn("garbled solve", self.fails(report_check.check_solves, report(solves=[{"model": "x"}])))

    # expected figures, one site off on each side
    def test_expected_sites(self):
        expected = {"sites": 19, "sites_without_pairs": 18, "metal1": ["a", "b", "CLK"]}
        report_check.check_expected(report(), expected)
        for key, value in (("sites", 18), ("sites", 20), ("sites_without_pairs", 17), ("sites_without_pairs", 19)):
            message = self.fails(report_check.check_expected, report(**{key: value}), expected)
            self.assertIn(f"{key} {value}, expected", message)

    def test_placement_time_just_past_the_budget_fails(self):
        solves = [solve("width", "OPTIMAL") | {"deterministic_s": 50.0}, solve("order", "OPTIMAL") | {"deterministic_s": 10.0},
                  solve("route", "OPTIMAL") | {"deterministic_s": 5.0}]
        report_check.check_expected(report(solves=solves), {"placement_s": 60})
        solves[1]["deterministic_s"] = 10.01
        message = self.fails(report_check.check_expected, report(solves=solves), {"placement_s": 60})
        self.assertIn("placement took 60.01 deterministic s, more than 60", message)

    def test_missing_metal1_net_fails(self):
        message = self.fails(report_check.check_expected, report(metal1_nets=["a", "b"]), {"metal1": ["a", "CLK"]})
        self.assertIn("no Metal1 on CLK", message)

    def test_unknown_expectation_fails(self):
        self.assertIn("unknown expectation", self.fails(report_check.check_expected, report(), {"width": 3}))


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def write_report(self, name, data):
        Path(self.path(f"{name}.json")).write_text(data if isinstance(data, str) else json.dumps(data))
        return self.path(f"{name}.json")

    def fails(self, check, *arguments):
        with self.assertRaises(Failure) as caught:
            check(*arguments)
        return str(caught.exception)

    def test_missing_report_fails(self):
        self.assertIn("No such file", self.fails(report_check.load, self.path("none.json"), "none"))

    def test_garbled_report_fails(self):
        self.fails(report_check.load, self.write_report("cut", json.dumps(REPORT)[:80]), "pair_201")
        self.assertIn("not a report", self.fails(report_check.load, self.write_report("list", "[1, 2]"), "pair_201"))

    def test_report_without_a_key_fails(self):
        data = report()
        del data["nearest_as_drawn"]
        self.assertIn("no nearest_as_drawn", self.fails(report_check.load, self.write_report("short", data), "pair_201"))

    def test_report_of_another_cell_fails(self):
        path = self.write_report("pair_201", report(cell="pair_199"))
        self.assertIn("a report of pair_199, not of pair_201", self.fails(report_check.load, path, "pair_201"))

    def test_digest_of_another_gds_fails(self):
        gds = Path(self.path("cell.gds"))
        gds.write_bytes(b"one layout")
        digest = hashlib.sha256(b"one layout").hexdigest()
        report_check.check_digest(report(gds={"path": "cell.gds", "sha256": digest}), str(gds))
        gds.write_bytes(b"another layout")
        message = self.fails(report_check.check_digest, report(gds={"path": "cell.gds", "sha256": digest}), str(gds))
        self.assertIn("another GDS", message)

    def test_missing_gds_fails(self):
        self.fails(report_check.check_digest, report(gds={"path": "x", "sha256": "0"}), self.path("none.gds"))

    def test_placement_report_is_no_whole_build(self):
        self.assertIn("not of a whole build", self.fails(report_check.check_digest, report(gds=None), self.path("x.gds")))


class WholeRun(unittest.TestCase):
    """The command on a layout fixture whose pair stands 2.01 um apart."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        fixtures.write("pair_201", self.folder.name, layout_checks.kit_layers(PDK_ROOT))
        digest = hashlib.sha256(Path(self.path("pair_201.gds")).read_bytes()).hexdigest()
        self.report = report(gds={"path": "pair_201.gds", "sha256": digest})

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def run_check(self, data, *extra):
        Path(self.path("pair_201.json")).write_text(json.dumps(data))
        arguments = ["pair_201", "--report", self.path("{cell}.json"), "--layout", self.path("{cell}.gds"),
                     "--schematic", self.path("{cell}.cdl"), "--description", self.path("{cell}.toml"),
                     "--template", TEMPLATE, *extra]
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = report_check.main(arguments)
        return code, out.getvalue(), err.getvalue()

    def test_agreeing_report_passes(self):
        code, out, err = self.run_check(self.report)
        self.assertEqual(code, 0, err)
        self.assertIn("report agrees with", out)

    def test_drawn_figure_off_the_bench_fails(self):
        code, _, err = self.run_check(report(**{**self.report, "nearest_as_drawn": nearest(2.02)}))
        self.assertEqual(code, 1)
        self.assertIn("the layout bench measures 2.0100 um", err)

    def expecting(self, text):
        expect = Path(self.path("expect.toml"))
        expect.write_text(text)
        code, _, err = self.run_check(self.report, "--expect", str(expect))
        self.assertEqual(code, 1)
        return err

    def test_expectations_are_read(self):
        self.assertIn("sites 19, expected 20", self.expecting("[pair_201]\nsites = 20\n"))

    def test_expectations_of_an_unchecked_cell_fail(self):
        self.assertIn("not checked: nokit_cell", self.expecting("[nokit_cell]\nsites = 20\n"))

    def test_spacing_alone_reads_a_placement_report(self):
        placed = report(stage="placed", gds=None, nearest_as_drawn=nearest(0.68, "q0 q3", ("f0n", "q3")))
        code, _, err = self.run_check(placed, "--spacing")
        self.assertEqual(code, 1)
        self.assertIn("stand 0.6800 um apart as drawn, closer than sensitive_spacing", err)
        code, out, _ = self.run_check(placed | {"nearest_as_drawn": nearest(2.0)}, "--spacing")
        self.assertEqual(code, 0)

    def test_placement_report_fails_the_whole_check(self):
        code, _, err = self.run_check(report(stage="placed", gds=None))
        self.assertEqual(code, 1)
        self.assertIn("placed cell", err)

    def test_missing_template_value_fails(self):
        template = Path(self.path("template.toml"))
        template.write_text("tracks = 12\n")
        Path(self.path("pair_201.json")).write_text(json.dumps(self.report))
        err = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(err):
            code = report_check.main(["pair_201", "--report", self.path("{cell}.json"), "--template", str(template)])
        self.assertEqual(code, 1)
        self.assertIn("no sensitive_spacing", err.getvalue())


if __name__ == "__main__":
    unittest.main()
