"""Layout figures of the hardening study, measured on the GDS of each cell.

We extract each layout with KLayout on the kit's layers, name its nets by our labels and a
comparison with the cell's CDL, and then measure three things: the least distance between the
diffusions of the two nodes of every sensitive pair (joined diffusions included), the gate regions
that are not one straight rectangle across their Activ, and the supply metal that joins two or more
device terminals away from the rails. Any input that cannot be read or matched fails the run.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
LAYERS = [
    "activ_drw", "gatpoly_drw", "cont_drw", "psd_drw", "nwell_drw",
    "metal1_drw", "via1_drw", "metal2_drw", "metal1_text", "metal2_text",
]
SUPPLIES = ("VDD", "VSS")


class Failure(Exception):
    pass


def kit_layers(pdk_root):
    path = Path(pdk_root) / KIT_LAYERS
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=\s*(get_polygons|labels)\((.*)\)\s*$", line)
        if not match:
            continue
        parts = [p.strip() for p in match.group(3).split(",")]
        if len(parts) != 2 or not all(p.isdigit() for p in parts):
            raise Failure(f"{path}:{number}: unreadable layer {match.group(1)}")
        found[match.group(1)] = (int(parts[0]), int(parts[1]))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise Failure(f"{path}: no layer {', '.join(missing)}")
    return found


def template_frame(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        height = data["tracks"] * data["track_pitch"]
        rail = data["rail_width"]
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Failure(f"{path}: {error}")
    return height, rail


class Description:
    """Storage nodes, sensitive pairs and joined diffusions of cells/CELL.toml."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except OSError as error:
            raise Failure(f"{path}: {error.strerror}")
        except tomllib.TOMLDecodeError as error:
            raise Failure(f"{path}: {error}")
        self.storage = self.names(data.get("storage", []), "storage")
        pairs = data.get("sensitive", [])
        if not isinstance(pairs, list) or not all(isinstance(p, list) and len(p) == 2 for p in pairs):
            raise Failure(f"{path}: sensitive must be a list of node pairs")
        self.sensitive = [self.names(p, "sensitive") for p in pairs]
        joined = data.get("joined", {})
        if not isinstance(joined, dict):
            raise Failure(f"{path}: joined must be a table")
        self.joined = {node: self.names(nets, f"joined.{node}") for node, nets in joined.items()}
        for node in [n for pair in self.sensitive for n in pair] + list(self.joined):
            if node not in self.storage:
                raise Failure(f"{path}: {node} is not a storage node")

    def names(self, value, key):
        if not isinstance(value, list) or not all(isinstance(v, str) and v for v in value):
            raise Failure(f"{self.path}: {key} must be a list of net names")
        return value

    def group(self, node):
        return [node] + self.joined.get(node, [])


class Extracted:
    """One cell's layout, extracted and matched net by net with its schematic."""

    def __init__(self, cell, gds, cdl, description, layers):
        if not Path(gds).is_file():
            raise Failure(f"{cell}: no layout {gds}")
        if not Path(cdl).is_file():
            raise Failure(f"{cell}: no schematic {cdl}")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise Failure(f"{cell}: {gds}: {error}")
        if not layout.has_cell(cell):
            raise Failure(f"{cell}: {gds} has no cell {cell}")
        self.cell = cell
        self.dbu = layout.dbu
        top = layout.cell(cell)
        self.frame = top.bbox()
        lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
        self.lvs = lvs

        def drawn(name):
            return lvs.make_polygon_layer(layout.layer(*layers[name]), name)

        def labels(name):
            return lvs.make_text_layer(layout.layer(*layers[name]), name)

        activ, poly, cont = drawn("activ_drw"), drawn("gatpoly_drw"), drawn("cont_drw")
        psd, nwell = drawn("psd_drw"), drawn("nwell_drw")
        metal1, via1, metal2 = drawn("metal1_drw"), drawn("via1_drw"), drawn("metal2_drw")
        text1, text2 = labels("metal1_text"), labels("metal2_text")

        # derived as in the kit's LVS deck
        nactiv = activ - psd
        pactiv = activ & psd
        gate = poly & activ
        ngate = nactiv & gate
        pgate = pactiv & gate
        nsd = (nactiv - nwell).interacting(ngate) - ngate
        psd_fet = (pactiv & nwell).interacting(pgate) - pgate
        ntap = (nactiv & nwell) - nsd - ngate
        ptap = (pactiv - nwell) - psd_fet - pgate
        pwell = db.Region(top.bbox().enlarged(1000)) - nwell
        for region, name in [(nactiv, "nactiv"), (pactiv, "pactiv"), (gate, "gate"), (ngate, "ngate"),
                             (pgate, "pgate"), (nsd, "nsd"), (psd_fet, "psd_fet"), (ntap, "ntap"),
                             (ptap, "ptap"), (pwell, "pwell")]:
            lvs.register(region, name)
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                            {"SD": nsd, "G": ngate, "tS": nsd, "tD": nsd, "tG": poly, "W": pwell})
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                            {"SD": psd_fet, "G": pgate, "tS": psd_fet, "tD": psd_fet, "tG": poly, "W": nwell})
        # the native API needs each conducting layer declared, where the LVS language implies it
        for region in [nsd, psd_fet, ntap, ptap, poly, cont, metal1, via1, metal2, nwell, pwell]:
            lvs.connect(region)
        for a, b in [(nsd, cont), (psd_fet, cont), (ntap, cont), (ptap, cont), (poly, cont),
                     (cont, metal1), (metal1, via1), (via1, metal2), (metal1, text1), (metal2, text2),
                     (nwell, ntap), (pwell, ptap)]:
            lvs.connect(a, b)
        lvs.connect_global(pwell, "sub!")
        lvs.extract_netlist()
        self.layers = {"poly": poly, "cont": cont, "metal1": metal1, "via1": via1, "metal2": metal2,
                       "gate": gate, "activ": activ, "diffusion": nsd + psd_fet}
        self.diffusion = (nsd, psd_fet)

        netlist = lvs.netlist()
        named = {net.name for c in netlist.each_circuit() for net in c.each_net()}
        for node in description.storage:
            if node not in named:
                raise Failure(f"{cell}: storage node {node} has no label")

        schematic = db.Netlist()
        try:
            schematic.read(str(cdl), db.NetlistSpiceReader())
        except RuntimeError as error:
            raise Failure(f"{cell}: {cdl}: {error}")
        reference = schematic.circuit_by_name(cell)
        if reference is None:
            raise Failure(f"{cell}: {cdl} has no subcircuit {cell}")
        for node in description.storage + [n for ns in description.joined.values() for n in ns]:
            if reference.net_by_name(node) is None:
                raise Failure(f"{cell}: {node} is not a net of {cdl}")
        for n in (netlist, schematic):
            n.combine_devices()
            n.make_top_level_pins()
            n.purge()

        # a cell without devices, such as a filler, leaves no circuit to compare
        self.labelled, self.nets = {}, {}
        circuit, reference = netlist.circuit_by_name(cell), schematic.circuit_by_name(cell)
        if circuit is None or reference is None:
            if circuit is not None or reference is not None:
                raise Failure(f"{cell}: the extracted layout does not match {cdl}")
            return
        for node in description.storage + list(SUPPLIES):
            if circuit.net_by_name(node) is not None:
                self.labelled[node] = circuit.net_by_name(node)
        comparer = db.NetlistComparer()
        comparer.same_circuits(circuit, reference)
        for node, net in self.labelled.items():
            other = reference.net_by_name(node)
            if other is not None:
                comparer.same_nets(net, other)
        lvs.reference = schematic
        if not lvs.compare(comparer):
            raise Failure(f"{cell}: the extracted layout does not match {cdl}")
        for pair in lvs.xref().each_circuit_pair():
            for net_pair in lvs.xref().each_net_pair(pair):
                if net_pair.first() is not None and net_pair.second() is not None:
                    self.nets[net_pair.second().name.upper()] = net_pair.first()

    def shapes(self, net, region):
        return self.lvs.shapes_of_net(net, region, True)

    def net(self, name):
        # the SPICE reader keeps names in upper case
        if name.upper() not in self.nets:
            raise Failure(f"{self.cell}: net {name} not found in the layout")
        return self.nets[name.upper()]

    def diffusions(self, name):
        net = self.net(name)
        found = db.Region()
        for region in self.diffusion:
            found += self.shapes(net, region)
        return plain(found)


def plain(region):
    """Merged polygons of a region, without the terminal properties that extraction adds."""
    copy = region.dup()
    copy.remove_properties()
    return list(copy.merged().each())


def segment_distance(a, b):
    """Least distance between two segments, each ((x0, y0), (x1, y1)), that do not cross."""

    def to_segment(p, s):
        (x0, y0), (x1, y1) = s
        dx, dy = x1 - x0, y1 - y0
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((p[0] - x0) * dx + (p[1] - y0) * dy) / length))
        return math.hypot(p[0] - x0 - t * dx, p[1] - y0 - t * dy)

    return min(to_segment(a[0], b), to_segment(a[1], b), to_segment(b[0], a), to_segment(b[1], a))


def polygon_distance(p, q):
    """Least distance between two polygons, zero where they touch or overlap."""
    if not (db.Region(p) & db.Region(q)).is_empty() or p.touches(q):
        return 0.0

    def segments(polygon):
        return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()]

    return min(segment_distance(a, b) for a in segments(p) for b in segments(q))


def least_pair(extracted, description):
    """The least diffusion distance over the sensitive pairs, in um, with the nets that give it."""
    for node in sorted({n for pair in description.sensitive for n in pair}):
        if not extracted.diffusions(node):
            raise Failure(f"{extracted.cell}: storage node {node} has no diffusion")
    least = None
    for a, b in description.sensitive:
        for net_a in description.group(a):
            for net_b in description.group(b):
                for p in extracted.diffusions(net_a):
                    for q in extracted.diffusions(net_b):
                        d = polygon_distance(p, q) * extracted.dbu
                        if least is None or d < least[0]:
                            least = (d, f"{a} {b}", net_a, net_b)
    return least


def bent_gates(extracted):
    """Gate regions that are not one rectangle of GatPoly crossing its Activ."""
    poly, activ = extracted.layers["poly"], extracted.layers["activ"]
    bent = []
    for gate in plain(extracted.layers["gate"]):
        box = gate.bbox()
        if gate.is_box():
            for along, across in [((0, 1), (1, 0)), ((1, 0), (0, 1))]:
                past_poly = db.Region(box.enlarged(*along)) - poly
                past_activ = db.Region(box.enlarged(*across)) - activ
                if past_poly.is_empty() and past_activ.is_empty():
                    break
            else:
                bent.append(box)
        else:
            bent.append(box)
    return bent


def inner_supply_links(extracted, height, rail):
    """Pieces of supply metal off the rails that reach two or more device terminals."""
    to_dbu = 1 / extracted.dbu
    frame = extracted.frame
    bands = db.Region()
    for y in (0.0, height):
        bands.insert(db.Box(frame.left - 1, round((y - rail / 2) * to_dbu), frame.right + 1,
                            round((y + rail / 2) * to_dbu)))
    terminals = plain(extracted.layers["diffusion"]) + plain(extracted.layers["poly"])
    links = []
    for name in SUPPLIES:
        if name not in extracted.labelled:
            continue
        net = extracted.labelled[name]
        metal1 = db.Region(plain(extracted.shapes(net, extracted.layers["metal1"]))) - bands
        metal2 = db.Region(plain(extracted.shapes(net, extracted.layers["metal2"])))
        vias = extracted.shapes(net, extracted.layers["via1"])
        contacts = extracted.shapes(net, extracted.layers["cont"])
        pieces = [("m1", p) for p in metal1.each()] + [("m2", p) for p in metal2.each()]
        parent = list(range(len(pieces)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for via in vias.each():
            touched = [i for i, (_, p) in enumerate(pieces) if not (db.Region(p) & db.Region(via)).is_empty()]
            for i in touched[1:]:
                parent[root(i)] = root(touched[0])
        reached = {}
        for i, (layer, piece) in enumerate(pieces):
            if layer != "m1":
                continue
            for contact in contacts.each():
                if (db.Region(piece) & db.Region(contact)).is_empty():
                    continue
                for t, terminal in enumerate(terminals):
                    if not (db.Region(terminal) & db.Region(contact)).is_empty():
                        reached.setdefault(root(i), set()).add(t)
        for group, found in sorted(reached.items()):
            if len(found) >= 2:
                links.append((name, pieces[group][1].bbox()))
    return links


def library_cells(config):
    try:
        library = tomllib.loads(Path(config).read_text())["library"]
        return library["cells"], library["layout"], library["schematic"]
    except OSError as error:
        raise Failure(f"{config}: {error.strerror}")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Failure(f"{config}: {error}")


def measure(cells, layout, schematic, description, template, pdk_root):
    """Figures over `cells` as (name, value) lines, and notes on what gave them."""
    layers = kit_layers(pdk_root)
    height, rail = template_frame(template)
    figures, notes = [], []
    bent = links = 0
    for cell in cells:
        about = Description(description.format(cell=cell))
        extracted = Extracted(cell, layout.format(cell=cell), schematic.format(cell=cell), about, layers)
        if about.sensitive:
            distance, pair, net_a, net_b = least_pair(extracted, about)
            figures.append((f"spacing_{cell}_um", distance))
            notes.append(f"{cell}: least distance {distance:.4f} um, pair {pair}, between {net_a} and {net_b}")
        for box in bent_gates(extracted):
            notes.append(f"{cell}: bent gate at {box}")
            bent += 1
        for name, box in inner_supply_links(extracted, height, rail):
            notes.append(f"{cell}: {name} joins device terminals off the rails at {box}")
            links += 1
    figures += [("bent_gates", bent), ("inner_supply_links", links)]
    return figures, notes


def judge(figures, limits, cells):
    """Each layout row of the specification against the figures, as (verdict, line)."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except OSError as error:
        raise Failure(f"{limits}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{limits}: {error}")
    values = dict(figures)
    verdicts = []
    for row in rows:
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != "layout":
            continue
        name, low, high = row.get("name", figure), row.get("min"), row.get("max")
        unbuilt = re.fullmatch(r"spacing_(\w+)_um", figure)
        if figure in values:
            value = values[figure]
            met = (low is None or value >= low) and (high is None or value <= high)
            bounds = ", ".join(f"{word} {bound}" for word, bound in (("least", low), ("most", high)) if bound is not None)
            verdicts.append(("PASS" if met else "FAIL", f"{name}: {figure} = {value:g}, {bounds}"))
        elif unbuilt and unbuilt.group(1) not in cells:
            verdicts.append(("OPEN", f"{name}: {unbuilt.group(1)} is not built"))
        else:
            verdicts.append(("FAIL", f"{name}: no figure {figure}"))
    if not verdicts:
        raise Failure(f"{limits}: no row of the layout bench")
    return verdicts


def main(argv):
    parser = argparse.ArgumentParser(description="Layout figures of the hardening study")
    parser.add_argument("cells", nargs="*", help="cells to measure, by default those of --config")
    parser.add_argument("--config", default="signoff/ectal.toml")
    parser.add_argument("--layout", help="GDS path with {cell}, by default the configuration's")
    parser.add_argument("--schematic", help="CDL path with {cell}, by default the configuration's")
    parser.add_argument("--description", default="cells/{cell}.toml")
    parser.add_argument("--template", default="template/ectal12t.toml")
    parser.add_argument("--limits", help="judge the figures against the layout rows of this specification")
    args = parser.parse_args(argv)
    try:
        cells, layout, schematic = args.cells, args.layout, args.schematic
        if not (cells and layout and schematic):
            listed, listed_layout, listed_schematic = library_cells(args.config)
            cells, layout, schematic = cells or listed, layout or listed_layout, schematic or listed_schematic
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise Failure("PDK_ROOT is not set")
        figures, notes = measure(cells, layout, schematic, args.description, args.template, pdk_root)
        verdicts = judge(figures, args.limits, cells) if args.limits else []
    except Failure as failure:
        print(f"layout_checks: {failure}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for verdict, line in verdicts:
        print(f"{verdict} {line}")
    return 1 if any(verdict == "FAIL" for verdict, _ in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
