"""Stage wire check of the folded ring, on the drawn GDS and on the extracted netlist."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

GRID_NM = 5
DBU_UM = 0.001
CAPACITANCE_LIMIT = 0.02

# the routing stack of SG13G2, lowest first, as (name, GDS layer, datatype)
STACK = (
    ("Metal1", 8, 0),
    ("Via1", 19, 0),
    ("Metal2", 10, 0),
    ("Via2", 29, 0),
    ("Metal3", 30, 0),
    ("Via3", 49, 0),
    ("Metal4", 50, 0),
    ("Via4", 66, 0),
    ("Metal5", 67, 0),
    ("TopVia1", 125, 0),
    ("TopMetal1", 126, 0),
    ("TopVia2", 133, 0),
    ("TopMetal2", 134, 0),
)
METAL2_TEXT = (10, 25)
INPUTS = ("inp", "inn")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class Refusal(Exception):
    pass


def is_via(layer):
    return "Via" in layer


def stage_name(name, prefixes):
    match = re.fullmatch(r"([a-z]+)\[(\d+)\]", name)
    if match and match[1] in prefixes:
        return match[1], int(match[2])
    return None


def sort_key(name):
    prefix, index = re.fullmatch(r"([a-z]+)\[(\d+)\]", name).groups()
    return prefix, int(index)


def check_indices(names, prefixes, stages, source):
    """Every prefix must number the same stage nets from 0 with no gap, two for each stage."""
    if not names:
        wanted = " or ".join(f"{prefix}[j]" for prefix in sorted(prefixes))
        raise Refusal(f"{source} holds no stage net ({wanted})")
    if len(names) < 2:
        raise Refusal(f"{source} holds a single stage net {names[0]}, and a comparison needs two")
    count = 2 * stages if stages is not None else max(sort_key(name)[1] for name in names) + 1
    expected = {f"{prefix}[{index}]" for prefix in prefixes for index in range(count)}
    missing = sorted(expected - set(names), key=sort_key)
    extra = sorted(set(names) - expected, key=sort_key)
    if missing:
        raise Refusal(f"{source} holds no {', '.join(missing)}")
    if extra:
        raise Refusal(f"{source} holds {', '.join(extra)} beyond the {count} stage nets of {stages} stages")


# drawn ring

@dataclass
class Wire:
    # union area in dbu squared of each metal, cut count of each via layer
    areas: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    narrowest: dict = field(default_factory=dict)

    def layers(self):
        return sorted(set(self.areas) | set(self.cuts), key=[entry[0] for entry in STACK].index)


@dataclass
class Placement:
    cell: str
    left: int
    bottom: int
    top: int
    dummy: bool


def load_klayout():
    try:
        import klayout.db as kdb
    except ImportError:
        raise Refusal("the klayout module is not importable by this python") from None
    return kdb


def read_layout(kdb, path, top_name):
    if not path.is_file():
        raise Refusal("no such file" if not path.exists() else "not a file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise Refusal(f"not readable as GDS ({first})") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise Refusal(f"database unit is {layout.dbu} um, not {DBU_UM} um")
    top = layout.cell(top_name)
    if top is None:
        raise Refusal(f"no cell {top_name}")
    return layout, top


def stage_labels(kdb, layout, top, prefixes):
    """Stage labels on Metal2 text in the top cell itself, as name and point."""
    layer = layout.find_layer(*METAL2_TEXT)
    labels = []
    if layer is not None:
        for shape in top.shapes(layer).each(kdb.Shapes.STexts):
            if stage_name(shape.text_string, prefixes):
                labels.append((shape.text_string, kdb.Point(shape.text.x, shape.text.y)))
    return labels


def input_points(kdb, layout, cell):
    layer = layout.find_layer(*METAL2_TEXT)
    points = {}
    if layer is not None:
        for shape in cell.shapes(layer).each(kdb.Shapes.STexts):
            if shape.text_string in INPUTS:
                points.setdefault(shape.text_string, kdb.Point(shape.text.x, shape.text.y))
    missing = [name for name in INPUTS if name not in points]
    if missing:
        raise Refusal(f"{cell.name} has no Metal2 label {' or '.join(missing)}")
    return [points[name] for name in INPUTS]


def delay_instances(kdb, layout, top, delay_cells):
    """Each placed delay cell with the top cell points of its inputs."""
    placed = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name not in delay_cells:
            continue
        if instance.is_regular_array():
            raise Refusal(f"{top.name} places {cell.name} as an array, which is not read here")
        if instance.is_complex():
            raise Refusal(f"{top.name} places {cell.name} scaled or at an odd angle")
        points = [instance.trans * point for point in input_points(kdb, layout, cell)]
        placed.append((instance.bbox(), cell.name, points))
    if not placed:
        raise Refusal(f"{top.name} places no {' or '.join(sorted(delay_cells))}")
    return placed


def measure_drawn(path, top_name, delay_cells, prefixes):
    """Wires of the stage nets, and the delay cells of each row from the bottom up, left to right."""
    kdb = load_klayout()
    layout, top = read_layout(kdb, path, top_name)
    labels = stage_labels(kdb, layout, top, prefixes)
    placed = delay_instances(kdb, layout, top, delay_cells)

    # the top cell's own shapes, taken before the hierarchy is flattened
    indices = {name: layout.find_layer(number, datatype) for name, number, datatype in STACK}
    own = {name: kdb.Region(top.shapes(index)) for name, index in indices.items() if index is not None}

    # nets through every level and the whole routing stack, devices excluded
    top.flatten(True)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, index in indices.items():
        regions[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
    names = [entry[0] for entry in STACK]
    for lower, upper in zip(names, names[1:]):
        extractor.connect(regions[lower])
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions[names[-1]])
    extractor.extract_netlist()

    def probe(point):
        return extractor.probe_net(regions["Metal2"], point)

    # one net a stage name, one stage name a net
    nets = {}
    for name, point in labels:
        net = probe(point)
        if net is None:
            raise Refusal(f"label {name} at ({point.x * DBU_UM:.3f}, {point.y * DBU_UM:.3f}) um lies on no Metal2")
        if name in nets and nets[name].cluster_id != net.cluster_id:
            raise Refusal(f"label {name} stands on two nets")
        nets[name] = net
    by_cluster = {}
    for name, net in nets.items():
        by_cluster.setdefault(net.cluster_id, []).append(name)
    for shorted in by_cluster.values():
        if len(shorted) > 1:
            raise Refusal(f"{' and '.join(sorted(shorted, key=sort_key))} are one net")

    wires = {}
    for name, net in nets.items():
        wire = Wire()
        for layer, shapes in own.items():
            mine = shapes.interacting(extractor.shapes_of_net(net, regions[layer], True))
            if mine.is_empty():
                continue
            if is_via(layer):
                wire.cuts[layer] = mine.merged().count()
                continue
            for polygon in mine.each():
                if not polygon.is_box():
                    box = polygon.bbox()
                    raise Refusal(
                        f"{name} has a {layer} shape that is no rectangle near "
                        f"({box.left * DBU_UM:.3f}, {box.bottom * DBU_UM:.3f}) um"
                    )
            wire.areas[layer] = mine.merged().area()
            wire.narrowest[layer] = min(min(p.bbox().width(), p.bbox().height()) for p in mine.each())
        if not wire.areas:
            raise Refusal(f"{name} has no metal drawn in {top_name} itself")
        wires[name] = wire

    stage_clusters = {net.cluster_id for net in nets.values()}
    rows = {}
    for box, cell, points in placed:
        reached = [probe(point) for point in points]
        dummy = not any(net is not None and net.cluster_id in stage_clusters for net in reached)
        rows.setdefault((box.bottom, box.top), []).append(Placement(cell, box.left, box.bottom, box.top, dummy))
    ordered = [sorted(rows[key], key=lambda p: p.left) for key in sorted(rows)]
    return wires, ordered


def wire_lengths(wires):
    """Drawn length of every wire in nm.

    A metal's length is its union area divided by the wire width of that metal, the narrowest
    side of any stage wire rectangle on it, one width for every net. Overlaps count once, and a
    piece one grid step longer adds at least one grid step, because no piece is narrower than
    the width. Vias add no length.
    """
    widths = {}
    for wire in wires.values():
        for layer, narrowest in wire.narrowest.items():
            widths[layer] = min(widths.get(layer, narrowest), narrowest)
    lengths = {}
    for name, wire in wires.items():
        per_layer = {layer: area / widths[layer] for layer, area in wire.areas.items()}
        lengths[name] = (sum(per_layer.values()), per_layer)
    return lengths, widths


def row_name(position):
    return chr(ord("A") + position) if position < 26 else f"{position + 1}"


def judge_drawn(wires, rows, prefixes, stages=None, source="ring"):
    check_indices(list(wires), prefixes, stages, source)
    lengths, widths = wire_lengths(wires)
    names = sorted(wires, key=sort_key)
    lines = []
    for name in names:
        total, per_layer = lengths[name]
        parts = [f"{layer} {per_layer[layer] * DBU_UM:.3f}" for layer in wires[name].layers() if layer in per_layer]
        cuts = [f"{layer} {wires[name].cuts[layer]}" for layer in wires[name].layers() if layer in wires[name].cuts]
        lines.append(
            f"{name}: {total * DBU_UM:.3f} um ({', '.join(parts) or 'no metal'} um), "
            f"cuts {', '.join(cuts) or 'none'}"
        )

    faults = []
    shortest = min(names, key=lambda n: lengths[n][0])
    longest = max((name for name in names if name != shortest), key=lambda n: lengths[n][0])
    spread = lengths[longest][0] - lengths[shortest][0]
    # a wire one grid step longer than the rest must fail, so the spread is held under one step
    # and not to it, and wires drawn alike measure exactly equal
    if spread >= GRID_NM:
        faults.append(
            f"{longest} is {spread * DBU_UM:.3f} um longer than {shortest} (limit under {GRID_NM * DBU_UM:.3f} um)"
        )
    layer_sets = {}
    for name in names:
        layer_sets.setdefault(tuple(wires[name].layers()), []).append(name)
    if len(layer_sets) > 1:
        groups = [f"{', '.join(group)} on {' '.join(layers) or 'nothing'}" for layers, group in layer_sets.items()]
        faults.append(f"layers differ: {'; '.join(groups)}")
    via_layers = sorted({layer for wire in wires.values() for layer in wire.cuts})
    for layer in via_layers:
        counts = {name: wires[name].cuts.get(layer, 0) for name in names}
        if len(set(counts.values())) > 1:
            most = max(names, key=lambda n: counts[n])
            fewest = min(names, key=lambda n: counts[n])
            faults.append(f"{layer} cuts differ: {counts[most]} on {most}, {counts[fewest]} on {fewest}")

    for position, row in enumerate(rows):
        label = f"row {row_name(position)}"
        ends = [("left", row[0]), ("right", row[-1])]
        lacking = [f"{side} end ({end.cell} at x = {end.left * DBU_UM:.3f} um)" for side, end in ends if not end.dummy]
        dummies = sum(1 for placement in row if placement.dummy)
        lines.append(f"{label}: {len(row)} delay cells, {dummies} of them dummies")
        if lacking:
            faults.append(f"{label} has no dummy at its {' or its '.join(lacking)}")

    width_text = ", ".join(f"{layer} {width * DBU_UM:.3f}" for layer, width in sorted(widths.items()))
    summary = (
        f"{len(names)} stage nets, {lengths[shortest][0] * DBU_UM:.3f} to {lengths[longest][0] * DBU_UM:.3f} um "
        f"on wire widths {width_text} um, {len(rows)} rows"
    )
    verdict = "FAIL" if faults else "PASS"
    lines.append(f"ring wires drawn {verdict}: {'; '.join(faults) if faults else summary}")
    return not faults, lines


# extracted netlist

def spice_value(text):
    if not NUMBER.fullmatch(text):
        raise ValueError
    value = float(text)
    if not math.isfinite(value):
        raise ValueError
    return value


def read_capacitance(text, cell, prefixes):
    """Total capacitance in farad on every stage net of the cell's subcircuit."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    sections = []
    for index, (_, line) in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            sections.append(index)
    if not sections:
        raise Refusal(f"no .subckt {cell}")
    if len(sections) > 1:
        raise Refusal(f".subckt {cell} appears {len(sections)} times")
    start = sections[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index][1].lower().startswith(".ends")), None)
    if end is None:
        raise Refusal(f".subckt {cell} has no .ends")

    totals = {}
    for token in lines[start][1].split()[2:]:
        if stage_name(token, prefixes):
            totals.setdefault(token, 0.0)
    for number, line in lines[start + 1:end]:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        for token in tokens[1:]:
            if stage_name(token, prefixes):
                totals.setdefault(token, 0.0)
        if tokens[0][0] not in "cC":
            continue
        if len(tokens) != 4:
            raise Refusal(f"line {number}: capacitor {tokens[0]} is not 'name net net value'")
        try:
            value = spice_value(tokens[3])
        except ValueError:
            raise Refusal(f"line {number}: capacitor {tokens[0]} has no finite plain number as its value") from None
        if value < 0:
            raise Refusal(f"line {number}: capacitor {tokens[0]} is negative")
        for net in dict.fromkeys(tokens[1:3]):
            if net in totals:
                totals[net] += value
    return totals


def judge_extracted(totals, prefixes, stages=None, source="netlist"):
    check_indices(list(totals), prefixes, stages, source)
    names = sorted(totals, key=sort_key)
    empty = [name for name in names if totals[name] <= 0]
    if empty:
        raise Refusal(f"{source} holds no capacitance on {', '.join(empty)}")
    lines = [f"{name}: {totals[name] * 1e15:.4f} fF" for name in names]
    least = min(names, key=lambda n: totals[n])
    largest = max((name for name in names if name != least), key=lambda n: totals[n])
    difference = (totals[largest] - totals[least]) / totals[least]
    passed = difference <= CAPACITANCE_LIMIT
    lines.append(
        f"ring wires extracted {'PASS' if passed else 'FAIL'}: largest {largest} {totals[largest] * 1e15:.4f} fF, "
        f"least {least} {totals[least] * 1e15:.4f} fF, {100 * difference:.2f} % of the least "
        f"(limit {100 * CAPACITANCE_LIMIT:.0f} %), {len(names)} stage nets"
    )
    return passed, lines


def read_text(path):
    if not path.exists():
        raise Refusal("no such file")
    if not path.is_file():
        raise Refusal("not a file")
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise Refusal("not a text file") from None


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="ring_wires.py")
    parser.add_argument("view", choices=("drawn", "extracted"))
    parser.add_argument("path", type=Path, help="the ring's GDS (drawn) or its extracted SPICE netlist (extracted)")
    parser.add_argument("--top", default="ring", help="top cell and subcircuit name (default ring)")
    parser.add_argument("--delay-cell", action="append", dest="delay_cells",
                        help="name of the placed delay cell, once for each (default ring_delay)")
    parser.add_argument("--prefix", action="append", dest="prefixes",
                        help="stage net prefix, once for each (default p, for p[0], p[1] and on)")
    parser.add_argument("--stages", type=int,
                        help="number of stages the ring must hold, which drive stage nets 0 to 2N - 1")
    arguments = parser.parse_args(argv)
    arguments.delay_cells = set(arguments.delay_cells or ["ring_delay"])
    arguments.prefixes = set(arguments.prefixes or ["p"])
    return arguments


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    path = arguments.path

    # a refusal is one line on stderr and never a verdict on stdout
    try:
        if arguments.view == "drawn":
            wires, rows = measure_drawn(path, arguments.top, arguments.delay_cells, arguments.prefixes)
            passed, lines = judge_drawn(wires, rows, arguments.prefixes, arguments.stages, arguments.top)
        else:
            totals = read_capacitance(read_text(path), arguments.top, arguments.prefixes)
            passed, lines = judge_extracted(totals, arguments.prefixes, arguments.stages, f".subckt {arguments.top}")
    except Refusal as refusal:
        print(f"ring_wires.py: {path}: {refusal}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
