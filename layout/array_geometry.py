#!/usr/bin/env python3
# Khaviq array placement and strap check

import argparse
import math
import os
import sys

UNIT_CELL = "khaviq_array_unit"
BITS = 8
REPLICA_UNITS = 8
GRADIENT = 0.01

# Sheet and cut resistances (ohm), high-end corner of sky130A.tech's extract section
SHEET = {"metal1": 0.145, "metal4": 0.056}
CUT = {"via1": 15.0, "via2": 8.0, "via3": 8.0}

LAYERS = {
    "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44),
    "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20),
}
TEXTS = {"metal3": (70, 5), "metal4": (71, 5)}


class GeometryError(Exception):
    pass


def classify(switch, output):
    """Name the group of a unit from the nets of its switch gate and its output."""
    if switch == "vdda" and output == "vdda":
        return "dummy"
    if switch == "vssa" and output == "rep":
        return "replica"
    if output == "iout" and switch.startswith("swb") and switch[3:].isdigit():
        bit = int(switch[3:])
        if bit < BITS:
            return f"bit{bit}"
    raise GeometryError(f"unit with switch on {switch!r} and output on {output!r}")


def check_counts(units):
    counts = {}
    for group, _, _ in units:
        counts[group] = counts.get(group, 0) + 1
    for bit in range(BITS):
        if counts.get(f"bit{bit}", 0) != 2 ** bit:
            raise GeometryError(f"bit{bit} has {counts.get(f'bit{bit}', 0)} units, not {2 ** bit}")
    if counts.get("replica", 0) != REPLICA_UNITS:
        raise GeometryError(f"replica has {counts.get('replica', 0)} units, not {REPLICA_UNITS}")
    return counts


def check_netlist(path, counts):
    """Compare the switch count on each bit line in the extracted netlist with the drawn units."""
    switches = {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 6 or not fields[0].upper().startswith("X") or "pfet" not in line:
                continue
            gate = fields[2]
            if gate.startswith("swb") or (gate == "vssa" and "rep" in fields[1:4]):
                key = "replica" if gate == "vssa" else "bit" + gate[3:]
                switches[key] = switches.get(key, 0) + 1
    for group, count in counts.items():
        if group != "dummy" and switches.get(group, 0) != count:
            raise GeometryError(f"{path}: {switches.get(group, 0)} switches in {group}, {count} drawn")


def centroids(units):
    """Offset (x, y) in um of each group's centroid from the centre of all units."""
    if not units:
        raise GeometryError("no units")
    centre_x = sum(x for _, x, _ in units) / len(units)
    centre_y = sum(y for _, _, y in units) / len(units)
    sums = {}
    for group, x, y in units:
        total = sums.setdefault(group, [0.0, 0.0, 0])
        total[0] += x - centre_x
        total[1] += y - centre_y
        total[2] += 1
    return {group: (sx / n, sy / n) for group, (sx, sy, n) in sums.items()}


def gradient_errors(units, axis, gradient=GRADIENT):
    """Bit weight errors (LSB) and the full-scale ratio error (%) under a linear gradient.

    The unit current is scaled by 1 + gradient * (position - centre) / span, where span is the
    extent of all units along the axis, so gradient is the change across the array."""
    index = 1 if axis == "x" else 2
    positions = [unit[index] for unit in units]
    centre = sum(positions) / len(positions)
    span = max(positions) - min(positions)
    if span <= 0:
        raise GeometryError(f"units do not spread along {axis}")
    current = {}
    for unit in units:
        scale = 1.0 + gradient * (unit[index] - centre) / span
        current[unit[0]] = current.get(unit[0], 0.0) + scale
    lsb = current["replica"] / REPLICA_UNITS
    weights = [current[f"bit{bit}"] / lsb - 2 ** bit for bit in range(BITS)]
    full_scale = sum(current[f"bit{bit}"] for bit in range(BITS))
    ratio = 100.0 * (full_scale / current["replica"] / (255.0 / REPLICA_UNITS) - 1.0)
    return weights, ratio


def read_units(path):
    """Units of the built GDS, each named by what its switch gate and output connect to."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    unit = layout.cell(UNIT_CELL)
    if unit is None:
        raise GeometryError(f"{path}: no cell {UNIT_CELL}")
    dbu = layout.dbu

    # Find the unit's strips: the two rightmost tall metal1 bars, out and swb
    metal1 = layout.find_layer(*LAYERS["metal1"])
    bars = [shape.bbox() for shape in unit.shapes(metal1).each()
            if shape.bbox().height() > 5 * shape.bbox().width() and shape.bbox().width() * dbu < 1.0]
    bars.sort(key=lambda box: box.left)
    if len(bars) < 2:
        raise GeometryError(f"{path}: unit strips not found")
    out_bar, switch_bar = bars[-2], bars[-1]

    # Connect the metal stack and name nets by the top cell's labels
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.find_layer(*spec), name) for name, spec in LAYERS.items()}
    stack = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]
    for name in stack:
        extractor.connect(regions[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(regions[lower], regions[upper])
    for name, spec in TEXTS.items():
        texts = extractor.make_text_layer(layout.find_layer(*spec), name + "_text")
        extractor.connect(regions[name], texts)
    extractor.extract_netlist()

    def net_at(bar, origin):
        point = db.Point(origin.x + bar.center().x, origin.y + bar.bottom + 50)
        net = extractor.probe_net(regions["metal1"], point)
        return net.name if net is not None and net.name else "unnamed"

    cell_w = unit.bbox().width()
    cell_h = unit.bbox().height()
    units = []
    for instance in top.each_inst():
        if instance.cell_index != unit.cell_index():
            continue
        origin = instance.trans.disp
        group = classify(net_at(switch_bar, origin), net_at(out_bar, origin))
        units.append((group, (origin.x + cell_w / 2) * dbu, (origin.y + cell_h / 2) * dbu))
    return layout, top, units


def strap_resistance(layout, top, units):
    """Resistance (ohm) of vdda from its pin to the unit farthest from it, with its parts."""
    dbu = layout.dbu

    def boxes(cell, name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]

    label_index = layout.find_layer(*TEXTS["metal4"])
    pins = [shape.text for shape in top.shapes(label_index).each() if shape.is_text() and shape.text.string == "vdda"]
    if not pins:
        raise GeometryError("no vdda label on metal4")
    pin = pins[0].trans.disp
    bus = next((box for box in boxes(top, "metal4") if box.contains(pin)), None)
    if bus is None:
        raise GeometryError("vdda label is not on a metal4 shape")

    # Farthest unit from the pin, and the strap that runs from the bus down over it
    _, unit_x, unit_y = max(units, key=lambda unit: math.hypot(unit[1] - pin.x * dbu, unit[2] - pin.y * dbu))
    unit_cell = layout.cell(UNIT_CELL)
    half_width = unit_cell.bbox().width() * dbu / 2.0
    straps = [box for box in boxes(top, "metal4") if box != bus and box.touches(bus) and box.top <= bus.bottom
              and box.left * dbu < unit_x + half_width and box.right * dbu > unit_x - half_width]
    if len(straps) != 1:
        raise GeometryError(f"{len(straps)} straps above the farthest unit at x = {unit_x:.2f} um")
    strap = straps[0]

    # The unit's stack is the cuts over the rail that its via3 cuts land on
    unit_via3 = boxes(unit_cell, "via3")
    if not unit_via3:
        raise GeometryError("unit has no vdda stack")
    rails = [box for box in boxes(unit_cell, "metal1") if box.contains(unit_via3[0].center())]
    if not rails:
        raise GeometryError("unit's vdda stack does not land on metal1")
    rail = min(rails, key=lambda box: box.height())
    unit_via3 = [box for box in unit_via3 if rail.contains(box.center())]
    unit_via2 = [box for box in boxes(unit_cell, "via2") if rail.contains(box.center())]
    unit_via1 = [box for box in boxes(unit_cell, "via1") if rail.contains(box.center())]
    if not unit_via2 or not unit_via1:
        raise GeometryError("unit's vdda stack lacks via1 or via2 cuts")
    origin_y = unit_y / dbu - unit_cell.bbox().height() / 2
    stack_top = max(box.top for box in unit_via3) + origin_y
    stack_width = (max(box.right for box in unit_via1) - min(box.left for box in unit_via1)) * dbu
    rail_width = rail.height() * dbu

    parts = {
        "bus": SHEET["metal4"] * abs(unit_x - pin.x * dbu) / (bus.height() * dbu),
        "strap": SHEET["metal4"] * (bus.bottom - stack_top) * dbu / (strap.width() * dbu),
        "via3": CUT["via3"] / len(unit_via3),
        "via2": CUT["via2"] / len(unit_via2),
        "via1": CUT["via1"] / len(unit_via1),
        "rail": SHEET["metal1"] * (stack_width / 2.0) / rail_width,
    }
    return sum(parts.values()), parts


def main():
    parser = argparse.ArgumentParser(description="Print centroid, gradient and strap figures of the drawn array.")
    parser.add_argument("gds", nargs="?", default="build/layout/khaviq_array.gds")
    args = parser.parse_args()
    try:
        print(f"array_geometry: reading {args.gds}", file=sys.stderr)
        layout, top, units = read_units(args.gds)
        counts = check_counts(units)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            check_netlist(netlist, counts)
            print(f"array_geometry: switch counts agree with {netlist}", file=sys.stderr)
        print(f"array_geometry: {len(units)} units, {counts.get('dummy', 0)} dummies", file=sys.stderr)

        offsets = centroids(units)
        worst_bit = 0.0
        for bit in range(BITS):
            dx, dy = offsets[f"bit{bit}"]
            print(f"bit{bit}_offset_x_um = {dx:.6f}")
            print(f"bit{bit}_offset_y_um = {dy:.6f}")
            worst_bit = max(worst_bit, math.hypot(dx, dy))
        replica = math.hypot(*offsets["replica"])
        print(f"bit_offset_um = {worst_bit:.6f}")
        print(f"replica_offset_um = {replica:.6f}")

        for axis in ("x", "y"):
            weights, ratio = gradient_errors(units, axis)
            print(f"gradient_{axis}_bit_error_lsb = {max(abs(w) for w in weights):.3e}")
            print(f"gradient_{axis}_ratio_error_pct = {ratio:.3e}")
        worst_weight = max(max(abs(w) for w in gradient_errors(units, axis)[0]) for axis in ("x", "y"))
        worst_ratio = max(abs(gradient_errors(units, axis)[1]) for axis in ("x", "y"))
        print(f"gradient_bit_error_lsb = {worst_weight:.3e}")
        print(f"gradient_ratio_error_pct = {worst_ratio:.3e}")

        total, parts = strap_resistance(layout, top, units)
        for name, value in parts.items():
            print(f"strap_{name}_ohm = {value:.4f}")
        print(f"strap_ohm = {total:.4f}")
    except (GeometryError, OSError, RuntimeError, ImportError) as error:
        print(f"array_geometry: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
