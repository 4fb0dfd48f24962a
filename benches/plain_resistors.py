#!/usr/bin/env python3
# Plain res_xhigh_po for noise runs

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.I)
MENTION = re.compile(r"sky130_fd_pr__res_xhigh_po", re.I)
CAPACITOR = "sky130_fd_pr__model__parasitic__cap_p2ps"

# Geometry terms of the kit's sky130_fd_pr__res_xhigh_po, in um
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
CAP_EXTRA_LENGTH = 2.08

# ngspice keeps the temperature factor of the kit's plain head resistors and drops the body's
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
HEAD_TNOM_C = 25.0


class ConversionError(Exception):
    pass


@dataclass(frozen=True)
class KitParameters:
    # Defaults are the nominal kit's sw_sky130_fd_pr__res_xhigh_po_rs, sw_poly_head_res and sw_polycd
    sheet_ohm: float = 2000.0
    head_factor: float = 1.0
    polycd_um: float = 0.0
    temperature_c: float = 25.0


@dataclass(frozen=True)
class Resistor:
    name: str
    nodes: tuple
    model: str
    width: float
    length: float
    multiplier: float


# Kit values

def effective_width(width, kit):
    return width - WIDTH_LOSS + 2 * kit.polycd_um


def resistance(width, length, kit=KitParameters()):
    # Zero-bias value: the body with its narrow-line term, and a head at each end
    crowded = effective_width(width, kit) - CROWDING * max(CROWDING_WIDTH - width, 0.0)
    if length <= LENGTH_LOSS or crowded <= 0:
        raise ConversionError(f"resistor {width} x {length} um is smaller than the kit's model allows")
    body = kit.sheet_ohm * (length - LENGTH_LOSS) / crowded
    rise = kit.temperature_c - HEAD_TNOM_C
    head = kit.head_factor * HEAD_OHM_UM / (crowded + HEAD_WIDTH) * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise**2)
    return body + 2 * head


# Netlist reading

def logical_lines(text):
    # Group each line with its continuation lines
    groups = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and groups:
            groups[-1][1].append(line)
        else:
            groups.append((number, [line]))
    return groups


def parse_number(token, where):
    try:
        return float(token)
    except ValueError:
        raise ConversionError(f"{where}: '{token}' is not a plain number") from None


def parse_resistor(number, lines):
    text = " ".join(line.lstrip("+") for line in lines)
    if text.lstrip().startswith(("*", ".")) or not MENTION.search(text):
        return None
    where = f"line {number}"
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    if len(tokens) < 5 or not tokens[0].lower().startswith("x") or not MODEL.match(tokens[4]):
        raise ConversionError(f"{where}: can't read resistor line '{text.strip()}'")

    # Parameters
    match = MODEL.match(tokens[4])
    values = {}
    for token in tokens[5:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or key not in ("l", "w", "m", "mult") or key in values:
            raise ConversionError(f"{where}: can't read '{token}' in '{text.strip()}'")
        values[key] = parse_number(value, where)

    # Width from the fixed-width name, or from w on the scalable model
    if match.group(1) is not None:
        if "w" in values:
            raise ConversionError(f"{where}: w given to fixed-width {tokens[4]}")
        width = float(f"{match.group(1)}.{match.group(2)}")
    elif "w" in values:
        width = values["w"]
    else:
        raise ConversionError(f"{where}: no w on {tokens[4]}")
    if "l" not in values:
        raise ConversionError(f"{where}: no l on {tokens[4]}")
    multiplier = values.get("m", 1.0)
    if multiplier <= 0 or values["l"] <= 0 or width <= 0:
        raise ConversionError(f"{where}: size or m not positive in '{text.strip()}'")
    return Resistor(tokens[0], tuple(tokens[1:4]), tokens[4], width, values["l"], multiplier)


def find_resistors(text):
    found = []
    for number, lines in logical_lines(text):
        resistor = parse_resistor(number, lines)
        if resistor:
            found.append(resistor)
    return found


# Conversion

def plain_lines(resistor, kit):
    # Keep the kit's poly-to-substrate capacitance, half at each end, so that only the noise changes
    first, second, substrate = resistor.nodes
    ohms = resistance(resistor.width, resistor.length, kit) / resistor.multiplier
    cap = (f"{CAPACITOR} w={effective_width(resistor.width, kit):.9g} "
           f"l={resistor.length + CAP_EXTRA_LENGTH:.9g} m={0.5 * resistor.multiplier:.9g}")
    return [f"R{resistor.name} {first} {second} {ohms:.9g}",
            f"{resistor.name}_c0 {first} {substrate} {cap}",
            f"{resistor.name}_c1 {second} {substrate} {cap}"]


def convert(text, kit=KitParameters()):
    names = {lines[0].split()[0].lower() for _, lines in logical_lines(text) if lines[0].split()}
    output, replaced = [], []
    for number, lines in logical_lines(text):
        resistor = parse_resistor(number, lines)
        if resistor is None:
            output += lines
            continue
        new = plain_lines(resistor, kit)
        taken = [line.split()[0] for line in new if line.split()[0].lower() in names]
        if taken:
            raise ConversionError(f"line {number}: element names {taken} already in use")
        output += new
        replaced.append(resistor)
    return "\n".join(output) + "\n", replaced


def convert_file(source, target, kit=KitParameters()):
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ConversionError(f"{source}: unreadable ({error})") from None
    try:
        converted, replaced = convert(text, kit)
    except ConversionError as error:
        raise ConversionError(f"{source}: {error}") from None
    target.write_text(converted)
    return replaced


def main():
    parser = argparse.ArgumentParser(description="Copy netlists with every res_xhigh_po replaced by a plain "
                                                 "resistor of the kit's zero-bias value.")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for the copies")
    parser.add_argument("--sheet-ohm", type=float, default=KitParameters.sheet_ohm)
    parser.add_argument("--head-factor", type=float, default=KitParameters.head_factor)
    parser.add_argument("--polycd-um", type=float, default=KitParameters.polycd_um)
    parser.add_argument("--temperature-c", type=float, default=KitParameters.temperature_c)
    arguments = parser.parse_args()
    kit = KitParameters(arguments.sheet_ohm, arguments.head_factor, arguments.polycd_um,
                        arguments.temperature_c)

    arguments.out.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for source in arguments.netlists:
            replaced = convert_file(source, arguments.out / source.name, kit)
            print(f"plain_resistors: {source.name}: {len(replaced)} replaced", file=sys.stderr)
            total += len(replaced)
    except ConversionError as error:
        print(f"plain_resistors: {error}", file=sys.stderr)
        return 1
    if total == 0:
        print("plain_resistors: no res_xhigh_po found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
