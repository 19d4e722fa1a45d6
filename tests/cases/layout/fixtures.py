"""Small layouts on the 12-track template whose layout figures are worked out by hand.

Each fixture is drawn with klayout.db into a folder as NAME.gds beside its NAME.cdl and NAME.toml.
A transistor is 0.81 um of Activ with its gate 0.34 um from the left end, so a side's diffusion is
0.34 um long. n-channel devices sit at y 0.60 to 1.10 unless a fixture says otherwise.
"""

from pathlib import Path

import klayout.db as db

HEIGHT, RAIL, SITE = 5.04, 0.44, 0.48
SIDE, GATE, CONTACT, PAD, VIA = 0.34, 0.13, 0.16, 0.26, 0.19
N_BOTTOM, P_BOTTOM, WIDTH = 0.60, 3.15, 0.50


class Drawing:
    def __init__(self, name, width, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in layers.items()}
        self.width = width
        self.frame()

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contact(self, x, y, net=None):
        self.box("cont_drw", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box("metal1_drw", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        if net:
            self.label("metal1_text", net, x, y)

    def frame(self):
        w = self.width
        self.box("metal1_drw", 0, -RAIL / 2, w, RAIL / 2)
        self.box("metal1_drw", 0, HEIGHT - RAIL / 2, w, HEIGHT + RAIL / 2)
        self.label("metal1_text", "VSS", w / 2, 0)
        self.label("metal1_text", "VDD", w / 2, HEIGHT)
        self.box("activ_drw", 0, -0.15, w, 0.15)
        self.box("activ_drw", 0, HEIGHT - 0.15, w, HEIGHT + 0.15)
        self.box("psd_drw", -0.03, -0.18, w + 0.03, 0.18)
        self.box("psd_drw", -0.075, 2.52, w + 0.075, 4.86)
        self.box("nwell_drw", -0.24, 2.52, w + 0.24, 5.43)
        x = SITE / 2
        while x < w:
            for y in (0, HEIGHT):
                self.box("cont_drw", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            x += SITE

    def transistor(self, x, bottom=N_BOTTOM, left=None, right=None, width=WIDTH, gate=True):
        """Activ from x, with the nets to label on contacted sides."""
        self.box("activ_drw", x, bottom, x + 2 * SIDE + GATE, bottom + width)
        if gate:
            self.box("gatpoly_drw", x + SIDE, bottom - 0.18, x + SIDE + GATE, bottom + width + 0.18)
        middle = bottom + width / 2
        if left is not None:
            self.contact(x + SIDE / 2, middle, left)
        if right is not None:
            self.contact(x + 1.5 * SIDE + GATE, middle, right)

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.cell.name}.gds"))


def device(node, channel="n"):
    """A 0.5 um device whose drain is `node`, with a gate and source of its own."""
    bulk = "VSS" if channel == "n" else "VDD"
    return f"m{node} {node} g{node} s{node} {bulk} sg13_lv_{channel}mos w=0.5u l=0.13u\n"


A_AND_B = 'storage = ["a", "b"]\nsensitive = [["a", "b"]]\n'


def pair(layers, name, apart, labelled=("a", "b")):
    """a and b on facing sides of two n-channel devices, `apart` um between their Activ."""
    d = Drawing(name, 4.32, layers)
    d.transistor(0.30, right="a" if "a" in labelled else "")
    d.transistor(1.11 + apart, left="b" if "b" in labelled else "")
    return d, device("a") + device("b"), A_AND_B


def across(layers):
    """a in the n-channel row under b in the p-channel row: they overlap in x, so 3.15 - 1.10 = 2.05 um."""
    d = Drawing("across", 2.40, layers)
    d.transistor(0.30, right="a")
    d.transistor(0.60, bottom=P_BOTTOM, left="b")
    return d, device("a") + device("b", "p"), A_AND_B


def unequal(layers):
    """a to b 2.40 um along the row, a to c 1.20 across and 1.60 up, so 2.00 um."""
    d = Drawing("unequal", 4.80, layers)
    d.transistor(0.30, right="a")
    d.transistor(3.51, left="b")
    d.transistor(2.31, bottom=2.70, left="c")
    return d, device("a") + device("b") + device("c", "p"), 'storage = ["a", "b", "c"]\nsensitive = [["a", "b"], ["a", "c"]]\n'


def joined(layers):
    """q0, then f0 between two gates, then q1 1.67 um from f0 and 2.01 um from q0."""
    d = Drawing("joined", 3.84, layers)
    d.box("activ_drw", 0.30, N_BOTTOM, 1.45, N_BOTTOM + WIDTH)
    for x in (0.64, 0.98):
        d.box("gatpoly_drw", x, N_BOTTOM - 0.18, x + GATE, N_BOTTOM + WIDTH + 0.18)
    d.contact(0.47, N_BOTTOM + WIDTH / 2, "q0")
    d.transistor(2.65, left="q1")
    return d, """
m0 q0 clk f0 VSS sg13_lv_nmos w=0.5u l=0.13u
m2 f0 g2 s2 VSS sg13_lv_nmos w=0.5u l=0.13u
m1 q1 g1 s1 VSS sg13_lv_nmos w=0.5u l=0.13u
""", 'storage = ["q0", "q1"]\nsensitive = [["q0", "q1"]]\n[joined]\nq0 = ["f0"]\n'


def bent_gate(layers):
    """One straight gate and one whose GatPoly turns on its Activ: one bent gate.

    KLayout gives the bent device the mean of its two gate edges as W, (0.77 + 0.51) / 2 = 0.64 um.
    """
    d = Drawing("bent_gate", 3.36, layers)
    d.transistor(0.30)
    d.transistor(2.00, gate=False)
    d.box("gatpoly_drw", 2.34, 0.42, 2.47, 0.90)
    d.box("gatpoly_drw", 2.34, 0.77, 2.99, 0.90)
    return d, """
ms d1 g1 s1 VSS sg13_lv_nmos w=0.5u l=0.13u
mb d2 g2 s2 VSS sg13_lv_nmos w=0.64u l=0.13u
""", ""


def supply_link(layers):
    """Five sources on VSS: one strap alone, two joined by Metal1 off the rail and two by Metal2."""
    d = Drawing("supply_link", 6.24, layers)
    middle = N_BOTTOM + WIDTH / 2
    for x in (0.30, 1.50, 2.70, 3.90, 5.10):
        d.transistor(x, left="")
    for x in (0.30, 2.70, 3.90, 5.10):
        d.box("metal1_drw", x + SIDE / 2 - PAD / 2, 0, x + SIDE / 2 + PAD / 2, middle + PAD / 2)
    d.box("metal1_drw", 0.34, middle - PAD / 2, 1.80, middle + PAD / 2)
    for x in (3.90, 5.10):
        c = x + SIDE / 2
        d.box("via1_drw", c - VIA / 2, middle - VIA / 2, c + VIA / 2, middle + VIA / 2)
    d.box("metal2_drw", 3.90, middle - 0.15, 5.44, middle + 0.15)
    devices = "".join(f"m{i} d{i} g{i} VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n" for i in range(1, 6))
    return d, "\n" + devices, ""


FIXTURES = {
    "pair_199": lambda layers: pair(layers, "pair_199", 1.99),
    "pair_201": lambda layers: pair(layers, "pair_201", 2.01),
    "unlabelled": lambda layers: pair(layers, "unlabelled", 2.01, labelled=("a",)),
    "across": across,
    "unequal": unequal,
    "joined": joined,
    "bent_gate": bent_gate,
    "supply_link": supply_link,
}


def write(name, folder, layers):
    """Draw fixture `name` into `folder` with its schematic and description."""
    drawing, devices, description = FIXTURES[name](layers)
    drawing.write(folder)
    cdl = f"* {name}: layout fixture\n.SUBCKT {name} VDD VSS\n{devices.lstrip()}.ENDS\n"
    (Path(folder) / f"{name}.cdl").write_text(cdl)
    (Path(folder) / f"{name}.toml").write_text(description)
