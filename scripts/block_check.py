"""Checks a routed block against its structural netlist and counts its cells by type.

We read the instances of the block's netlist from its text and have OpenROAD list the instances,
rows and masters of the final database. Every instance of the netlist must be in the database with
its own master, and between each pair of neighbouring taps in a row there must be room for the widest
cell of the library. The counts by cell type go to a table, which must equal the one in the block's
page when the page is given.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from checking import Failure, finish, openroad, tcl_word

TAG = "block-check:"
END = f"{TAG} end"
HEADER = "| cell | in the netlist | in the final database | added by the flow |"
IDENTIFIER = r"(?:[A-Za-z_][\w$]*|\\\S+)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*")


def netlist_instances(path):
    """Instance name to cell name, from a flat structural Verilog module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", text), flags=re.S)
    statements = [s.strip() for s in re.sub(r"\bendmodule\b", ";endmodule;", text).split(";")]
    instances, modules, ended = {}, 0, 0
    for statement in filter(None, statements):
        words = statement.split(None, 1)
        if words[0] == "module":
            modules += 1
        elif words[0] == "endmodule":
            ended += 1
        elif words[0] in ("input", "output", "inout", "wire"):
            continue
        else:
            found = INSTANCE.fullmatch(statement)
            connections = found and found[3].split(",")
            if not found or not all(CONNECTION.fullmatch(c) for c in connections):
                raise Failure(f"{path}: a statement that is no instance, port or wire", [" ".join(statement.split())])
            if found[2] in instances:
                raise Failure(f"{path}: instance {found[2]} is given twice")
            instances[found[2]] = found[1]
    if modules != 1 or ended != 1:
        raise Failure(f"{path}: {modules} modules and {ended} endmodule, not one of each")
    if not instances:
        raise Failure(f"{path}: no instance")
    return instances


def script(odb):
    return f"""read_db {tcl_word(odb)}
set block [ord::get_db_block]
puts "{TAG} units [$block getDbUnitsPerMicron]"
foreach library [[ord::get_db] getLibs] {{
    foreach master [$library getMasters] {{
        puts "{TAG} master [$master getName] [$master getWidth] [$master getType]"
    }}
}}
foreach row [$block getRows] {{
    set box [$row getBBox]
    puts "{TAG} row [$row getName] [$box xMin] [$box xMax] [$box yMin]"
}}
foreach inst [$block getInsts] {{
    set box [$inst getBBox]
    puts "{TAG} inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box xMax] [$box yMin]"
}}
puts "{END}"
"""


def read(odb):
    """Masters, rows and instances of an OpenROAD database, as OpenROAD lists them."""
    if not Path(odb).is_file():
        raise Failure(f"{odb}: no such database")
    status, output = openroad(script(odb))
    own = [line for line in output if line.startswith(TAG)]
    if status != 0 or END not in own:
        raise Failure(f"openroad exited with status {status} before listing {odb}", output[-10:])
    found = {"units": [], "master": [], "row": [], "inst": []}
    fields = {"units": 1, "master": 3, "row": 4, "inst": 5}
    for line in own[:own.index(END)]:
        words = line.split()[1:]
        if not words or words[0] not in fields or len(words) != fields[words[0]] + 1:
            raise Failure("unreadable listing of the OpenROAD database", [line])
        found[words[0]].append(words[1:])
    try:
        units = int(found["units"][0][0])
        masters = {name: (int(width), kind) for name, width, kind in found["master"]}
        rows = [(name, int(left), int(right), int(bottom)) for name, left, right, bottom in found["row"]]
        instances = [(name, master, int(left), int(right), int(bottom)) for name, master, left, right, bottom in found["inst"]]
    except (IndexError, ValueError):
        raise Failure(f"unreadable listing of the OpenROAD database {odb}")
    return units, masters, rows, instances


def missing(designed, instances):
    """Lines for each instance of the netlist that the database lacks or holds with another cell."""
    held = {name: master for name, master, *_ in instances}
    lines = []
    for name, cell in sorted(designed.items()):
        if name not in held:
            lines.append(f"{name} ({cell}) is not in the database")
        elif held[name] != cell:
            lines.append(f"{name} is {held[name]} in the database and {cell} in the netlist")
    return lines


def tap_room(rows, instances, masters, tap):
    """The narrowest free run between neighbouring taps of a row with its row, and the widest cell
    with its width, in database units. A run narrower than the widest cell fails."""
    cells = [(width, name) for name, (width, kind) in masters.items() if name != tap and kind == "CORE"]
    if tap not in masters or not cells:
        raise Failure(f"no master {tap} or no other core cell")
    widest_width, widest = max(cells)
    least = None
    for name, left, right, bottom in rows:
        taps = sorted((x0, x1) for _, master, x0, x1, y in instances
                      if master == tap and y == bottom and left <= x0 and x1 <= right)
        for (_, end), (start, _) in zip(taps, taps[1:]):
            if least is None or start - end < least[0]:
                least = (start - end, name)
    if least is None:
        raise Failure("no row holds two taps")
    if least[0] < widest_width:
        raise Failure(f"taps in row {least[1]} leave {least[0]} units between them, less than the {widest_width} of {widest}")
    return least[0], least[1], widest_width, widest


def counts(designed, instances):
    """Rows of the table by cell type: in the netlist, in the database, added by the flow."""
    netlist = Counter(designed.values())
    final = Counter(master for _, master, *_ in instances)
    return [(cell, netlist[cell], final[cell], final[cell] - netlist[cell]) for cell in sorted(set(netlist) | set(final))]


def table(rows):
    lines = [HEADER, "| --- | ---: | ---: | ---: |"]
    return lines + [f"| {cell} | {a} | {b} | {c} |" for cell, a, b, c in rows]


def page_table(path):
    """The rows of the counts table in a Markdown page."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    if HEADER not in lines:
        raise Failure(f"{path}: no table headed {HEADER}")
    start = lines.index(HEADER)
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return lines[start:end]


def check(netlist, odb, tap, page=None):
    designed = netlist_instances(netlist)
    units, masters, rows, instances = read(odb)
    lost = missing(designed, instances)
    if lost:
        raise Failure(f"{len(lost)} of {len(designed)} instances of {netlist} are not kept in {odb}", lost)
    try:
        room, row, widest_width, widest = tap_room(rows, instances, masters, tap)
    except Failure as failure:
        raise Failure(f"{odb}: {failure} ({units} units a um)")
    written = table(counts(designed, instances))
    if page is not None and page_table(page) != written:
        raise Failure(f"{page}: the counts table differs from {odb}", written)
    return [f"{netlist}: all {len(designed)} instances kept in {odb}",
            f"least room between taps {room / units:g} um in row {row}, widest cell {widest} {widest_width / units:g} um",
            *written]


def main(argv):
    parser = argparse.ArgumentParser(description="Check a routed block against its netlist and count its cells")
    parser.add_argument("netlist")
    parser.add_argument("odb")
    parser.add_argument("--tap", default="ectal_tap")
    parser.add_argument("--page", help="Markdown page whose counts table must equal the database's")
    args = parser.parse_args(argv)
    return finish("block-check", lambda: check(args.netlist, args.odb, args.tap, args.page))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
