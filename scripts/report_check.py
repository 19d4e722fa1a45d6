"""Judges the report that `ectal build` writes for each cell, before sign-off.

Each report must describe the GDS beside it (same cell, same digest), with its width solves
proven OPTIMAL, its nearest sensitive diffusions as drawn at sensitive_spacing or more and no
closer than the placement model says, the layout bench agreeing with the drawn figure to the grid,
and the figures that tests/cases/reports.toml expects. With --spacing it judges only the drawn
spacing of a report, which is how the placer faults are caught after placement alone.
"""

import argparse
import hashlib
import json
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_checks  # noqa: E402
from layout_checks import Failure  # noqa: E402

REPORT = "build/report/{cell}.json"
KEYS = ("cell", "stage", "sites", "sites_without_pairs", "grid_nm", "solves", "nearest_in_model",
        "nearest_as_drawn", "orders_tried", "routed_at_sites", "rounds", "metal1_nets", "metal2_nets", "gds")
# Statuses accepted for each role: the widths are optimisations, orders and routes decision questions
ACCEPTED = {
    "width": ("OPTIMAL",),
    "width without pairs": ("OPTIMAL",),
    "order": ("OPTIMAL", "FEASIBLE"),
    "route": ("OPTIMAL", "FEASIBLE"),
}


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}")


def sensitive_spacing(template):
    value = read_toml(template).get("sensitive_spacing")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise Failure(f"{template}: no sensitive_spacing")
    return float(value)


def load(path, cell):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise Failure(f"{path}: {error}")
    if not isinstance(report, dict):
        raise Failure(f"{path}: not a report")
    missing = [key for key in KEYS if key not in report]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)}")
    if report["cell"] != cell:
        raise Failure(f"{path}: a report of {report['cell']}, not of {cell}")
    return report


def nearest(report, key):
    found = report[key]
    if found is None:
        return None
    try:
        return float(found["um"]), found["pair"], found["nets"]
    except (KeyError, TypeError, ValueError):
        raise Failure(f"{report['cell']}: garbled {key}")


def check_spacing(report, spacing, sensitive):
    """The drawn distance of the nearest sensitive diffusions against sensitive_spacing."""
    drawn = nearest(report, "nearest_as_drawn")
    if drawn is None:
        if sensitive:
            raise Failure(f"{report['cell']}: sensitive pairs but no nearest diffusions as drawn")
        return []
    um, pair, (a, b) = drawn
    if um < spacing:
        raise Failure(f"{report['cell']}: at {report['sites']} sites, diffusions {a} and {b} of pair {pair} "
                      f"stand {um:.4f} um apart as drawn, closer than sensitive_spacing")
    return [f"{report['cell']}: nearest sensitive diffusions {um:.4f} um apart as drawn ({pair}, {a} and {b})"]


def check_digest(report, gds):
    listed = report["gds"]
    if not isinstance(listed, dict) or "sha256" not in listed:
        raise Failure(f"{report['cell']}: the report names no GDS, so it is not of a whole build")
    try:
        digest = hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    except OSError as error:
        raise Failure(f"{gds}: {error.strerror}")
    if digest != listed["sha256"]:
        raise Failure(f"{report['cell']}: the report describes another GDS than {gds}")


def check_solves(report):
    for solve in report["solves"]:
        try:
            model, role, status = solve["model"], solve["role"], solve["status"]
        except (KeyError, TypeError):
            raise Failure(f"{report['cell']}: garbled solve {solve}")
        if role not in ACCEPTED:
            raise Failure(f"{report['cell']}: solve {model} has the unknown role {role}")
        if status not in ACCEPTED[role]:
            raise Failure(f"{report['cell']}: {role} solve {model} ended {status}")
    roles = [solve["role"] for solve in report["solves"]]
    if report["stage"] in ("placed", "routed") and "width" not in roles:
        raise Failure(f"{report['cell']}: no width solve")


def check_model_bound(report):
    """The model counts every side at its contacted length, so it never says more than the drawing."""
    model, drawn = nearest(report, "nearest_in_model"), nearest(report, "nearest_as_drawn")
    if (model is None) != (drawn is None):
        raise Failure(f"{report['cell']}: a nearest pair in only one of the model and the drawing")
    if model and model[0] > drawn[0]:
        raise Failure(f"{report['cell']}: the placement model puts the nearest pair {model[0]:.4f} um apart, "
                      f"more than {drawn[0]:.4f} um as drawn")


def check_bench(report, bench):
    """The layout bench's least distance against the generator's drawn one, to the grid."""
    drawn = nearest(report, "nearest_as_drawn")
    if drawn is None:
        raise Failure(f"{report['cell']}: the layout bench measures {bench:.4f} um but the report has no drawn pair")
    grid = report["grid_nm"] / 1000.0
    if abs(bench - drawn[0]) > grid + 1e-9:
        raise Failure(f"{report['cell']}: the layout bench measures {bench:.4f} um, "
                      f"the generator {drawn[0]:.4f} um as drawn, more than the {grid:g} um grid apart")


def check_expected(report, expected):
    cell = report["cell"]
    for key in ("sites", "sites_without_pairs"):
        if key in expected and report[key] != expected[key]:
            raise Failure(f"{cell}: {key} {report[key]}, expected {expected[key]}")
    missing = [net for net in expected.get("metal1", []) if net not in report["metal1_nets"]]
    if missing:
        raise Failure(f"{cell}: no Metal1 on {', '.join(missing)}")
    if "placement_s" in expected:
        spent = sum(solve["deterministic_s"] for solve in report["solves"] if solve["role"] != "route")
        if spent > expected["placement_s"]:
            raise Failure(f"{cell}: placement took {spent:.2f} deterministic s, more than {expected['placement_s']}")
    unknown = set(expected) - {"sites", "sites_without_pairs", "metal1", "placement_s"}
    if unknown:
        raise Failure(f"{cell}: unknown expectation {', '.join(sorted(unknown))}")


def check_cell(cell, args, spacing, expectations, pdk_root):
    report = load(args.report.format(cell=cell), cell)
    if report["stage"] not in ("routed", "drawn"):
        raise Failure(f"{cell}: the report is of a {report['stage']} cell, not of a whole build")
    gds = args.layout.format(cell=cell)
    check_digest(report, gds)
    check_solves(report)
    about = layout_checks.Description(args.description.format(cell=cell))
    notes = check_spacing(report, spacing, about.sensitive)
    check_model_bound(report)
    if about.sensitive:
        figures, _ = layout_checks.measure([cell], gds, args.schematic, args.description, args.template, pdk_root)
        check_bench(report, dict(figures)[f"spacing_{cell}_um"])
    check_expected(report, expectations.get(cell, {}))
    return notes + [f"{cell}: report agrees with {gds}"]


def main(argv):
    parser = argparse.ArgumentParser(description="Judges the build report of each cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--spacing", action="store_true", help="judge only the drawn spacing of each report")
    parser.add_argument("--expect", help="figures that the reports must show, by cell")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--layout", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="cells/{cell}.cdl")
    parser.add_argument("--description", default="cells/{cell}.toml")
    parser.add_argument("--template", default="template/ectal12t.toml")
    args = parser.parse_args(argv)
    failed = False
    try:
        spacing = sensitive_spacing(args.template)
        expectations = read_toml(args.expect) if args.expect else {}
        unknown = set(expectations) - set(args.cells)
        if unknown:
            raise Failure(f"{args.expect}: expectations of cells not checked: {', '.join(sorted(unknown))}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root and not args.spacing:
            raise Failure("PDK_ROOT is not set")
    except Failure as failure:
        print(f"report_check: FAILED: {failure}", file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            if args.spacing:
                about = layout_checks.Description(args.description.format(cell=cell))
                notes = check_spacing(load(args.report.format(cell=cell), cell), spacing, about.sensitive)
            else:
                notes = check_cell(cell, args, spacing, expectations, pdk_root)
        except Failure as failure:
            print(f"report_check: FAILED: {failure}", file=sys.stderr)
            failed = True
            continue
        for note in notes:
            print(note)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
