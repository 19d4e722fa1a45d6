"""Shuttle check of the routed block: the kit's fill, then the kit's DRC with density and antenna rules on.

We read the block GDS, take the layout of any cell that it leaves empty from our cell GDS, draw its
die as its prBoundary, and add the kit's Activ, GatPoly, metal and TopMetal fill with its filler.py.
The kit's run_drc.py then checks the filled layout with four decks on one thread, the main, density
and maximal decks in one run and the antenna deck in a second, in a new folder under build/shuttle.
The check passes only when all four decks ran, with the latch-up rules LU.a and LU.b and the 31
antenna rules in their reports, and the reports count no violation of any rule.
"""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from datetime import datetime, timezone
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
FILLER = "libs.tech/klayout/tech/scripts/filler.py"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
DECKS = ("main", "density", "sg13g2_maximal")
LATCH_UP = ("LU.a", "LU.b")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ANTENNA = (
    "Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i",
    *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
    *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
)
EDGE_SEAL = (39, 0)
DIE_AREA = (189, 4)
PR_BOUNDARY = (189, 0)
FRAME = "shuttle_fill_frame"
FILL_LAYERS = {
    "Activ": (1, 22), "GatPoly": (5, 22), "Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22),
    "Metal4": (50, 22), "Metal5": (67, 22), "TopMetal1": (126, 22), "TopMetal2": (134, 22),
}


class Failure(Exception):
    pass


def read_layout(path):
    if not Path(path).is_file():
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path}: unreadable GDS: {error}")
    return layout


def top_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise Failure(f"{path}: no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Failure(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return tops[0]


def merge_cells(layout, top, cells):
    """Fills each empty or missing cell under top from CELLS/NAME.gds, and names those it filled."""
    merged = []
    for index in sorted(top.called_cells()):
        cell = layout.cell(index)
        if not (cell.is_empty() or cell.is_ghost_cell()):
            continue
        path = Path(cells) / f"{cell.name}.gds"
        if not path.is_file():
            raise Failure(f"cell {cell.name} has no layout in the block and {path} does not exist")
        library = read_layout(path)
        source = library.cell(cell.name)
        if source is None or source.is_empty():
            raise Failure(f"cell {cell.name} has no layout in the block nor in {path}")
        cell.copy_tree(source)
        cell.ghost_cell = False
        merged.append(cell.name)
    return merged


def add_boundary(layout, top):
    """Draws the die as the block's prBoundary.

    ORFS writes the die on 189/4 and each cell's boundary on 189/0. The density deck takes the union
    of 189/0 for the chip, which without the die would be the rows alone.
    """
    die = layout.find_layer(*DIE_AREA)
    if die is None or top.shapes(die).is_empty():
        raise Failure(f"top cell {top.name} has no die area on {DIE_AREA[0]}/{DIE_AREA[1]}")
    top.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Region(top.shapes(die)).bbox())


def add_frame(layout, top):
    """Draws an EdgeSeal ring around the block in its own cell, unless the block has EdgeSeal.

    The kit's fill macros fill only the holes of EdgeSeal and so add nothing to a block without a
    seal ring. We frame the block's extent for the fill and delete the frame before the DRC.
    """
    layer = layout.find_layer(*EDGE_SEAL)
    if layer is not None and not top.begin_shapes_rec(layer).at_end():
        return False
    extent = top.bbox()
    width = round(1.0 / layout.dbu)
    frame = layout.create_cell(FRAME)
    ring = db.Region(extent.enlarged(width, width)) - db.Region(extent)
    frame.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    top.insert(db.CellInstArray(frame.cell_index(), db.Trans()))
    return True


def fill(merged, filled, top_name, kit, log):
    """Runs the kit's filler on the merged GDS and writes the filled GDS without our frame."""
    # Run with -b rather than the documented -zz, so that no user configuration or autorun macro
    # takes part. The filler finds its macros under $PDK_ROOT/$PDK, and PDK may name another kit.
    environment = {**os.environ, "PDK_ROOT": str(kit.parent), "PDK": kit.name}
    command = ["klayout", "-b", "-r", str(kit / FILLER), "-rd", f"output_file={filled}", str(merged)]
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        raise Failure(f"filler.py exited {run.returncode}, see {log}")
    layout = read_layout(filled)
    top = top_cell(layout, filled, top_name)
    frame = layout.cell(FRAME)
    if frame is not None:
        layout.delete_cell(frame.cell_index())
    layout.write(str(filled))
    counts = {}
    for name, (number, datatype) in FILL_LAYERS.items():
        layer = layout.find_layer(number, datatype)
        counts[name] = 0 if layer is None else sum(1 for _ in top.begin_shapes_rec(layer))
    return counts


def category_name(text):
    """A rule name as the report writes it in an item, quoted where it holds a dot."""
    parts = re.findall(r"'((?:[^'\\]|\\.)*)'|([^'.]+)", text.strip())
    return ".".join(quoted or plain for quoted, plain in parts)


def rule_counts(path):
    """Violations of each rule in a KLayout report database, in the report's order."""
    if not Path(path).is_file():
        raise Failure(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Failure(f"{path}: unreadable report: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise Failure(f"{path}: not a KLayout report database")
    counts = {}

    def collect(element, prefix):
        for category in element.findall("category"):
            name = prefix + (category.findtext("name") or "").strip()
            counts[name] = 0
            nested = category.find("categories")
            if nested is not None:
                collect(nested, name + ".")

    collect(categories, "")
    if not counts:
        raise Failure(f"{path}: report names no rule")
    for item in items.findall("item"):
        name = category_name(item.findtext("category") or "")
        if not name:
            raise Failure(f"{path}: an item without a rule")
        counts[name] = counts.get(name, 0) + 1
    return counts


def deck_rules(folder, stem, top):
    """Rules that each deck's log says it ran, once every deck has finished."""
    rules = {}
    for deck in DECKS:
        log = Path(folder) / f"{stem}_{top}_{deck}.log"
        try:
            text = log.read_text(errors="replace")
        except OSError:
            raise Failure(f"{log}: no log of the {deck} deck")
        if not re.search(r"KLayout DRC run for .* completed in", text):
            raise Failure(f"{log}: the {deck} deck did not finish")
        rules[deck] = re.findall(r"Executing rule (\S+)", text)
    return rules


def run_drc(python, kit, options, log):
    """Runs the kit's run_drc.py with its output in LOG, and returns its exit status and time."""
    start = time.monotonic()
    with open(log, "w") as output:
        run = subprocess.run([python, str(kit / RUN_DRC), *options], stdout=output, stderr=subprocess.STDOUT)
    return run.returncode, time.monotonic() - start


def antenna_counts(report, status, log):
    """Violations of each rule in the antenna deck's report, which must name every rule of ANTENNA.

    The antenna deck writes no completion line to its log and names only a few of its rules there,
    so we take its report and run_drc.py's exit status as the only proof that it finished.
    """
    if not Path(report).is_file():
        raise Failure(f"run_drc.py --antenna_only exited {status} and wrote no report {report}, see {log}")
    counts = rule_counts(report)
    absent = [name for name in ANTENNA if name not in counts]
    if absent:
        raise Failure(f"{report}: the antenna rules {', '.join(absent)} did not run")
    return counts


def run_folder(out, top, date):
    stamp = date.strftime("%Y%m%d_%H%M%S")
    folder = Path(out) / f"{top}_{stamp}"
    suffix = 1
    while folder.exists():
        suffix += 1
        folder = Path(out) / f"{top}_{stamp}_{suffix}"
    folder.mkdir(parents=True)
    return folder


def tools(kit):
    """The DRC's Python, once klayout, the kit's scripts and klayout.db are all at hand."""
    if shutil.which("klayout") is None:
        raise Failure("klayout is not on PATH")
    for script in (FILLER, RUN_DRC):
        if not (kit / script).is_file():
            raise Failure(f"{kit / script}: no such file")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise Failure(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


def write_report(path, result):
    counts = result["counts"]
    antenna = result["antenna"]
    shown = list(dict.fromkeys(result["rules"]["density"] + list(LATCH_UP) + [name for name, count in counts.items() if count]))
    total = sum(counts.values()) + sum(antenna.values())
    merged = result["merged"]
    taken = f" with {len(merged)} empty cells taken from {result['cells']}" if merged else ""
    if result["passed"]:
        verdict = "It passed."
    elif total:
        verdict = f"It failed with {total} violations."
    else:
        verdict = "It failed, because run_drc.py exited with an error."
    lines = [
        "# Shuttle check",
        "",
        f"The shuttle check read {result['block']} (top cell {result['top']}){taken}, added the kit's Activ, "
        "GatPoly, metal and TopMetal fill with its filler.py, and ran the kit's run_drc.py on the filled "
        "layout on one thread, once with its main, density and maximal decks and once with its antenna "
        f"deck alone. {verdict}",
        "",
        "| Rule | Violations |",
        "| --- | ---: |",
        *[f"| {name} | {counts[name]} |" for name in shown],
        "",
        f"The table lists every density rule, the latch-up rules and every rule with a violation. The other "
        f"{len(set(counts) - set(shown))} rules of the report have none.",
        "",
        "## Antenna rules",
        "",
        "The antenna deck's log has no completion line, so the check requires each of the "
        f"{len(ANTENNA)} antenna rules by name in the deck's report. The report holds the {len(antenna)} rules below.",
        "",
        "| Rule | Violations |",
        "| --- | ---: |",
        *[f"| {name} | {count} |" for name, count in antenna.items()],
        "",
        "## Run",
        "",
        f"We ran `{result['command']}` on {result['date']}, in {result['folder']}. The fill took "
        f"{result['fill_time']:.0f} s. The run of the main, density and maximal decks took "
        f"{result['drc_time']:.0f} s and exited {result['drc_status']}, and the antenna run took "
        f"{result['antenna_time']:.0f} s and exited {result['antenna_status']}.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def check(args):
    date = datetime.now(timezone.utc)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    python = tools(kit)
    block = read_layout(args.block)
    top = top_cell(block, args.block, args.top)
    top_name = top.name
    merged = merge_cells(block, top, args.cells)
    for name in merged:
        print(f"merged {name} from {Path(args.cells) / name}.gds")
    folder = run_folder(args.out, top_name, date)
    print(f"run folder {folder}")

    # fill
    add_boundary(block, top)
    framed = add_frame(block, top)
    merged_path = folder / "merged.gds"
    block.write(str(merged_path))
    filled = folder / "filled.gds"
    start = time.monotonic()
    shapes = fill(merged_path, filled, top_name, kit, folder / "fill.log")
    fill_time = time.monotonic() - start
    print(f"fill in {fill_time:.1f} s{', inside a temporary EdgeSeal frame' if framed else ''}: "
          + ", ".join(f"{name} {count}" for name, count in shapes.items()))

    # main, density and maximal decks
    # run_drc.py hands --density_thr to every deck as its thread count, the antenna deck's too.
    options = [f"--path={filled}", f"--topcell={top_name}", "--mp=1", "--density_thr=1"]
    drc_folder = folder / "drc"
    drc_log = folder / "drc.log"
    drc_status, drc_time = run_drc(python, kit, [*options, f"--run_dir={drc_folder}"], drc_log)
    print(f"run_drc.py exited {drc_status} in {drc_time:.1f} s on 1 thread, log {drc_log}")
    report = drc_folder / f"{filled.stem}_{top_name}_full.lyrdb"
    if not report.is_file() and drc_status != 0:
        raise Failure(f"run_drc.py exited {drc_status} and wrote no report {report}, see {drc_log}")
    counts = rule_counts(report)
    absent = [name for name in LATCH_UP if name not in counts]
    if absent:
        raise Failure(f"{report}: the latch-up rules {', '.join(absent)} did not run")
    rules = deck_rules(drc_folder, filled.stem, top_name)
    for name in rules["density"]:
        counts.setdefault(name, 0)

    # antenna deck
    antenna_folder = folder / "antenna"
    antenna_log = folder / "antenna.log"
    antenna_status, antenna_time = run_drc(
        python, kit, [*options, f"--run_dir={antenna_folder}", "--antenna_only"], antenna_log)
    print(f"run_drc.py --antenna_only exited {antenna_status} in {antenna_time:.1f} s on 1 thread, log {antenna_log}")
    antenna = antenna_counts(antenna_folder / f"{filled.stem}_{top_name}_antenna.lyrdb", antenna_status, antenna_log)
    for name, count in [*counts.items(), *antenna.items()]:
        print(f"{name:<28} {count}")

    violated = [(name, count) for name, count in [*counts.items(), *antenna.items()] if count]
    result = {
        "block": args.block, "top": top_name, "cells": args.cells, "merged": merged, "folder": folder,
        "counts": counts, "antenna": antenna, "rules": rules,
        "passed": not violated and drc_status == 0 and antenna_status == 0,
        "fill_time": fill_time, "drc_time": drc_time, "antenna_time": antenna_time,
        "drc_status": drc_status, "antenna_status": antenna_status,
        "command": shlex.join([Path(sys.executable).name, *sys.argv]),
        "date": date.strftime("%Y-%m-%d at %H:%M UTC"),
    }
    if args.report:
        write_report(args.report, result)
    if violated:
        raise Failure("rules violated: " + ", ".join(f"{name} ({count})" for name, count in violated))
    if drc_status != 0:
        raise Failure(f"run_drc.py exited {drc_status} although its report has no violation")
    if antenna_status != 0:
        raise Failure(f"run_drc.py --antenna_only exited {antenna_status} although its report has no violation")
    return len(counts) + len(antenna)


def main(argv):
    parser = argparse.ArgumentParser(description="Fill the block with the kit's filler and run the kit's DRC and antenna rules on it")
    parser.add_argument("block", nargs="?", default="build/block/6_final.gds")
    parser.add_argument("--top", help="top cell, needed only when the GDS has more than one")
    parser.add_argument("--cells", default="build/gds", help="folder of CELL.gds for cells empty in the block")
    parser.add_argument("--out", default="build/shuttle", help="folder that holds one run folder per run")
    parser.add_argument("--report", help="Markdown summary to write, such as doc/shuttle.md")
    args = parser.parse_args(argv)
    try:
        rules = check(args)
    except Failure as failure:
        print(f"shuttle: FAILED: {failure}", file=sys.stderr)
        return 1
    print(f"shuttle: PASSED, no violation of {rules} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
