"""Writes a small folded ring as GDS for the tests of scripts/ring_wires.py.

Stage j drives p[j] on its outp track and p[j + N] on its outn track. Every stage wire is 9.4 um
long on the wire rule of the check: an in-row U of 1.4 um of Metal2 and two 4 um legs of Metal3,
a fold and a return on outp of 3.8 um of Metal2 and 5.6 um of Metal3, and a fold and a return on
outn of 5 um of Metal2 and 4.4 um of Metal3, because their channel lies between the outp tracks.
Coordinates are in nm.
"""

import argparse
import sys

import klayout.db as kdb

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

GRID = 5
PITCH = 4000
ROW_B_BOTTOM = 5000
ROW_B_SHIFT = 1800
CHANNEL = (4400, 4600)

# in-row U in the frame of the slot whose gap it fills
U_METAL2 = [(3000, 1800, 3200, 2000), (3000, -2000, 4000, -1800), (3800, 1800, 4000, 2000)]
U_METAL3 = [(3000, -2000, 3200, 2000), (3800, -2000, 4000, 2000)]
U_VIA2 = [(3005, 1805, 3195, 1995), (3005, -1995, 3195, -1805), (3805, -1995, 3995, -1805), (3805, 1805, 3995, 1995)]

# the outn U beside it, between its legs and 0.6 um higher
N_METAL2 = [(3000, 2400, 3450, 2600), (3250, -1400, 3750, -1200), (3550, 2400, 4000, 2600)]
N_METAL3 = [(3250, -1400, 3450, 2600), (3550, -1400, 3750, 2600)]
N_VIA2 = [(3255, 2405, 3445, 2595), (3255, -1395, 3445, -1205), (3555, -1395, 3745, -1205), (3555, 2405, 3745, 2595)]

# the same U with legs 0.5 um shorter and a bottom twice as wide: 1 um more Metal2, 1 um less
# Metal3. The bottom sits 0.4 um above the legs' ends to keep clear of the outn U's bottom.
WIDE_METAL2 = [(3000, 1800, 3200, 2000), (3000, -1100, 4000, -700), (3800, 1800, 4000, 2000)]
WIDE_METAL3 = [(3000, -1500, 3200, 2000), (3800, -1500, 4000, 2000)]
WIDE_VIA2 = [(3005, 1805, 3195, 1995), (3005, -1095, 3195, -905), (3805, -1095, 3995, -905), (3805, 1805, 3995, 1995)]
N_CHANNEL = (4150, 4350)


class Wire:
    def __init__(self, metal2, metal3, via2):
        self.shapes = {METAL2: list(metal2), METAL3: list(metal3), VIA2: list(via2)}
        self.main = 1
        self.label = metal2[0]

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)


def u_wire(trans, wide=False, outn=False):
    def place(boxes):
        return [trans * kdb.Box(*box) for box in boxes]

    if outn:
        return Wire(place(N_METAL2), place(N_METAL3), place(N_VIA2))
    if wide:
        return Wire(place(WIDE_METAL2), place(WIDE_METAL3), place(WIDE_VIA2))
    return Wire(place(U_METAL2), place(U_METAL3), place(U_VIA2))


def cuts(*centres):
    return [kdb.Box(x - 95, y - 95, x + 95, y + 95) for x, y in centres]


def fold_wire(a):
    x = PITCH * a + 3000
    b = PITCH * a - 200
    y0, y1 = CHANNEL
    return Wire(
        [kdb.Box(x, 1800, x + 200, 2000), kdb.Box(b, y0, x + 200, y1), kdb.Box(b, 7000, b + 200, 7200)],
        [kdb.Box(x, 1800, x + 200, y1), kdb.Box(b, y0, b + 200, 7200)],
        [kdb.Box(x + 5, 1805, x + 195, 1995), kdb.Box(x + 5, y0 + 5, x + 195, y1 - 5),
         kdb.Box(b + 5, y0 + 5, b + 195, y1 - 5), kdb.Box(b + 5, 7005, b + 195, 7195)],
    )


def fold_wire_n(a):
    # the channel runs 0.4 um past its upper leg, to match the outp wires' length
    x = PITCH * a
    y0, y1 = N_CHANNEL
    return Wire(
        [kdb.Box(x + 3000, 2400, x + 3450, 2600), kdb.Box(x - 900, y0, x + 3450, y1), kdb.Box(x - 500, 6400, x - 300, 6600)],
        [kdb.Box(x + 3250, 2400, x + 3450, y1), kdb.Box(x - 500, y0, x - 300, 6600)],
        cuts((x + 3350, 2500), (x + 3350, 4250), (x - 400, 4250), (x - 400, 6500)),
    )


def return_wire_n():
    y0, y1 = N_CHANNEL
    return Wire(
        [kdb.Box(4850, 6400, 5050, 6600), kdb.Box(750, y0, 5050, y1), kdb.Box(3500, 2400, 4000, 2600)],
        [kdb.Box(4850, y0, 5050, 6600), kdb.Box(3500, 2400, 3700, y1)],
        cuts((4950, 6500), (4950, 4250), (3600, 4250), (3600, 2500)),
    )


def return_wire():
    # the channel piece runs 2.4 um past its leg, to match the fold's length
    y0, y1 = CHANNEL
    return Wire(
        [kdb.Box(4600, 7000, 4800, 7200), kdb.Box(1400, y0, 4800, y1), kdb.Box(3800, 1800, 4000, 2000)],
        [kdb.Box(4600, y0, 4800, 7200), kdb.Box(3800, 1800, 4000, y1)],
        [kdb.Box(4605, 7005, 4795, 7195), kdb.Box(4605, y0 + 5, 4795, y1 - 5),
         kdb.Box(3805, y0 + 5, 3995, y1 - 5), kdb.Box(3805, 1805, 3995, 1995)],
    )


def delay_cell(layout):
    cell = layout.create_cell("ring_delay")
    shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in
              (METAL1, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, VIA2, METAL3)}
    for name, box in (("vss", (0, -160, 2000, 160)), ("ctrl", (0, 400, 2000, 560)), ("vdd", (0, 3840, 2000, 4160))):
        shapes[METAL1].insert(kdb.Box(*box))
        shapes[METAL1_TEXT].insert(kdb.Text(name, kdb.Trans(kdb.Box(*box).center())))
    pins = {
        "inp": (0, 1800, 600, 2000),
        "inn": (0, 2400, 600, 2600),
        "outp": (1400, 1800, 2000, 2000),
        "outn": (1400, 2400, 2000, 2600),
    }
    for name, box in pins.items():
        shapes[METAL2].insert(kdb.Box(*box))
        shapes[METAL2_PIN].insert(kdb.Box(*box))
        shapes[METAL2_TEXT].insert(kdb.Text(name, kdb.Trans(kdb.Box(*box).center())))

    # drain straps, so that every stage net holds Metal3 and Via2 of the cells as well
    for y in (1000, 2400):
        shapes[METAL3].insert(kdb.Box(1600, y, 1800, y + 1000))
    shapes[VIA2].insert(kdb.Box(1605, 1805, 1795, 1995))
    shapes[VIA2].insert(kdb.Box(1605, 2405, 1795, 2595))
    return cell


def hold_cell(layout):
    cell = layout.create_cell("ring_hold")
    for box in ((0, 1800, 1000, 2000), (0, 2400, 1000, 2600)):
        cell.shapes(layout.layer(*METAL2)).insert(kdb.Box(*box))
    for box in ((0, -160, 1000, 160), (0, 3840, 1000, 4160)):
        cell.shapes(layout.layer(*METAL1)).insert(kdb.Box(*box))
    return cell


def tie_offs(trans):
    """inp to vss and inn to vdd, in the frame of a delay cell."""
    return [
        (METAL2, trans * kdb.Box(200, -100, 400, 1800)),
        (VIA1, trans * kdb.Box(205, -95, 395, 95)),
        (METAL2, trans * kdb.Box(200, 2600, 400, 4100)),
        (VIA1, trans * kdb.Box(205, 3905, 395, 4095)),
    ]


def build(path, stages=5, top_name="ring", prefix="p", longer=(), extra_via=(), split=(), metal4=(),
          missing_dummy=None, label_twice=None, labels=True, wire_cell=None, wide=(), float_dummy=None):
    if stages < 3 or stages % 2 == 0:
        raise ValueError("the synthetic ring takes an odd stage count of at least 3")
    a = (stages + 1) // 2
    b = stages - a

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    delay = delay_cell(layout)
    hold = hold_cell(layout)

    def slot_a(s):
        return kdb.Trans(kdb.Trans.R0, PITCH * s, 0)

    def slot_b(k):
        return kdb.Trans(kdb.Trans.R180, ROW_B_SHIFT + PITCH * k + 2000, ROW_B_BOTTOM + 4000)

    # row A holds dummies at slots 0 and a + 1, row B at k = 0, at the pad k = a and at k = a + 1
    slots = [(slot_a(s), s in (0, a + 1), ("A", s)) for s in range(a + 2)]
    slots += [(slot_b(k), k in (0, a, a + 1), ("B", k)) for k in range(a + 2)]
    omitted = {
        None: set(),
        "A-left": {("A", 0)},
        "A-right": {("A", a + 1)},
        "B-left": {("B", 0)},
        "B-right": {("B", a), ("B", a + 1)},
    }[missing_dummy]
    floating = {"A-left": {("A", 0)}, None: set()}[float_dummy]
    extra = []
    for trans, dummy, key in slots:
        if key in omitted:
            continue
        top.insert(kdb.CellInstArray(delay.cell_index(), trans))
        top.insert(kdb.CellInstArray(hold.cell_index(), trans * kdb.Trans(2000, 0)))
        if dummy and key not in floating:
            extra += tie_offs(trans)

    # stages 0 to a - 1 in row A from slot 1, then row B from k = b down to k = 1; the outp
    # wires come first, so that wire j is stage net j
    wires = []
    for outn in (False, True):
        for j in range(stages):
            wide_here = not outn and f"{prefix}[{j}]" in wide
            if j < a - 1:
                wires.append(u_wire(slot_a(j + 1), wide_here, outn))
            elif j == a - 1:
                wires.append(fold_wire_n(a) if outn else fold_wire(a))
            elif j < stages - 1:
                wires.append(u_wire(slot_b(b - (j - a)), wide_here, outn))
            else:
                wires.append(return_wire_n() if outn else return_wire())

    routing = top
    if wire_cell:
        routing = layout.create_cell(wire_cell)
        top.insert(kdb.CellInstArray(routing.cell_index(), kdb.Trans()))

    for j, wire in enumerate(wires):
        name = f"{prefix}[{j}]"
        metal2, metal3 = wire.shapes[METAL2], wire.shapes[METAL3]
        if name in longer:
            main = metal2[wire.main]
            metal2[wire.main] = kdb.Box(main.left - GRID, main.bottom, main.right, main.top)
        # every leg is upright
        if name in split:
            leg = metal3[0]
            middle = leg.center().y
            metal3[0:1] = [kdb.Box(leg.left, leg.bottom, leg.right, middle + 100),
                           kdb.Box(leg.left, middle - 100, leg.right, leg.top)]
        if name in extra_via or name in metal4:
            leg = metal3[0]
            cut = kdb.Box(leg.left + 5, leg.center().y - 95, leg.right - 5, leg.center().y + 95)
            if name in extra_via:
                wire.add(VIA2, cut)
            else:
                wire.add(VIA3, cut)
                wire.add(METAL4, cut.enlarged(5, 5))
        for layer, boxes in wire.shapes.items():
            for box in boxes:
                routing.shapes(layout.layer(*layer)).insert(box)
        if labels:
            names = [name] + ([label_twice[1]] if label_twice and label_twice[0] == name else [])
            for text in names:
                top.shapes(layout.layer(*METAL2_PIN)).insert(wire.label)
                top.shapes(layout.layer(*METAL2_TEXT)).insert(kdb.Text(text, kdb.Trans(wire.label.center())))

    for layer, box in extra:
        top.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("path")
    parser.add_argument("--stages", type=int, default=5)
    parser.add_argument("--top", default="ring")
    parser.add_argument("--prefix", default="p")
    parser.add_argument("--longer", action="append", default=[])
    parser.add_argument("--extra-via", action="append", default=[])
    parser.add_argument("--split", action="append", default=[])
    parser.add_argument("--metal4", action="append", default=[])
    parser.add_argument("--missing-dummy", choices=("A-left", "A-right", "B-left", "B-right"))
    parser.add_argument("--label-twice", nargs=2, metavar=("NET", "NAME"))
    parser.add_argument("--no-labels", action="store_true")
    parser.add_argument("--wide-bottom", action="append", default=[])
    parser.add_argument("--float-dummy", choices=("A-left",), help="leave the inputs of this dummy open")
    parser.add_argument("--wire-cell", help="draw the stage wires in a cell of this name placed in the top cell")
    arguments = parser.parse_args()
    build(arguments.path, arguments.stages, arguments.top, arguments.prefix, arguments.longer,
          arguments.extra_via, arguments.split, arguments.metal4, arguments.missing_dummy,
          arguments.label_twice, not arguments.no_labels, arguments.wire_cell, arguments.wide_bottom,
          arguments.float_dummy)
    return 0


if __name__ == "__main__":
    sys.exit(main())
