import math
import os
import re
from collections import defaultdict
from typing import NamedTuple

from csa.measure import MeasurementError

UNIT_MODEL = "rppd"

# each arm's two chains of units start at the nets that the shunt, REF and OUT drive
CHAIN_STARTS = ("sp", "sn", "ref", "out")
GROUND = "vss"

# an exact network leaves only rounding in the common-mode signal
FLOOR_DB = 200.0

# layers from the kit's layer properties, PolyRes (128/0) marking a poly resistor's body
LAYERS = {
    "metal1": (8, 0),
    "metal1_label": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_label": (10, 25),
    "body": (128, 0),
}

# a unit's head is the Metal1 within this distance beyond either end of its body, in um
HEAD_REACH = 1.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Unit(NamedTuple):
    name: str
    ends: tuple
    length: float


class DrawnUnit(NamedTuple):
    x: float
    y: float
    width: float
    height: float
    ends: tuple


class Placement(NamedTuple):
    schematic: str
    drawn: DrawnUnit


class Gradient(NamedTuple):
    """A sheet-resistance gradient: its relative change at 100 um from the centre, in x, in y or radially
    (growing with the square of the distance)."""

    name: str
    kind: str
    size: float

    def factor(self, unit, centre):
        """The gradient's mean over the unit's body, as a factor on its sheet resistance."""
        dx = (unit.x - centre[0]) / 100
        dy = (unit.y - centre[1]) / 100
        if self.kind == "x":
            return 1 + self.size * dx
        if self.kind == "y":
            return 1 + self.size * dy
        if self.kind == "radial":
            spread = (unit.width ** 2 + unit.height ** 2) / 12 / 100 ** 2
            return 1 + self.size * (dx ** 2 + dy ** 2 + spread)
        raise MeasurementError(f"gradient {self.name} has no kind x, y or radial but {self.kind!r}")


def value(text):
    """A SPICE number such as 38.3u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def subcircuit(text, cell):
    """The lines of .subckt cell to its .ends, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(start) != 1:
        raise MeasurementError(f"the netlist defines {cell} {len(start)} times, not once")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start[0]:end + 1]
    raise MeasurementError(f"{cell} has no .ends")


def parameters(tokens):
    found = {}
    for token in tokens:
        if "=" not in token:
            raise MeasurementError(f"{token!r} follows the parameters")
        key, _, text = token.partition("=")
        found[key.lower()] = text
    return found


def read_units(text, cell="csa_network"):
    """The cell's rppd units, each one line of name, two ends, body and model."""
    units = []
    for line in subcircuit(text, cell)[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        lowered = [token.lower() for token in tokens]
        if UNIT_MODEL not in lowered:
            continue
        if lowered.index(UNIT_MODEL) != 4 or not lowered[0].startswith("x"):
            raise MeasurementError(f"unit line {line!r} is not name, two ends, body and {UNIT_MODEL}")
        found = parameters(tokens[5:])
        if "l" not in found:
            raise MeasurementError(f"unit {tokens[0]} has no l")
        if value(found.get("m", "1")) != 1:
            raise MeasurementError(f"unit {tokens[0]} has m={found['m']}; each unit must stand alone")
        units.append(Unit(tokens[0], (lowered[1], lowered[2]), value(found["l"])))
    if not units:
        raise MeasurementError(f"{cell} has no {UNIT_MODEL} unit")
    if len({unit.name.lower() for unit in units}) != len(units):
        raise MeasurementError(f"{cell} names a unit twice")
    return units


def chains(ends, starts=CHAIN_STARTS, ground=GROUND):
    """Orders the units along the chain from each start net, as {(start, index): key}, with the dummies
    (both ends on ground) and each chain's last net. Every other unit must lie on exactly one chain."""
    dummies = sorted(key for key, (a, b) in ends.items() if a == b == ground)
    on_net = defaultdict(list)
    for key, (a, b) in ends.items():
        if key in dummies:
            continue
        if a == b:
            raise MeasurementError(f"unit {key} has both ends on {a}")
        on_net[a].append(key)
        on_net[b].append(key)
    order, last, seen = {}, {}, set()
    for start in starts:
        net, previous, index = start, None, 0
        while True:
            onward = [key for key in on_net.get(net, []) if key != previous]
            if not onward:
                break
            if len(onward) > 1:
                raise MeasurementError(f"net {net} branches to units {', '.join(map(str, onward))}")
            key = onward[0]
            if key in seen:
                raise MeasurementError(f"unit {key} is reached twice from {', '.join(starts)}")
            seen.add(key)
            order[(start, index)] = key
            index += 1
            a, b = ends[key]
            net, previous = (b if a == net else a), key
        if index == 0:
            raise MeasurementError(f"no unit has an end on {start}")
        last[start] = net
    stray = [key for key in ends if key not in seen and key not in dummies]
    if stray:
        raise MeasurementError(f"{len(stray)} units lie on no chain from {', '.join(starts)}")
    return order, dummies, last


def drawn_units(path, cell="csa_network"):
    """Every resistor body of the cell's layout, with the nets of its heads from Metal1, Via1 and Metal2."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise MeasurementError(f"{path} has no cell {cell}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    metal1 = extractor.make_layer(layers["metal1"], "metal1")
    via1 = extractor.make_layer(layers["via1"], "via1")
    metal2 = extractor.make_layer(layers["metal2"], "metal2")
    bodies = extractor.make_layer(layers["body"], "body")
    for metal, label in ((metal1, "metal1_label"), (metal2, "metal2_label")):
        extractor.connect(metal)
        extractor.connect(metal, extractor.make_text_layer(layers[label], label))
    extractor.connect(via1)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.extract_netlist()

    reach = int(round(HEAD_REACH / layout.dbu))
    units = []
    for body in bodies.merged().each():
        box = body.bbox()
        where = f"the body at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um"
        if not body.is_box():
            raise MeasurementError(f"{where} is not a rectangle")
        if box.height() > box.width():
            zones = [db.Box(box.left, box.bottom - reach, box.right, box.bottom),
                     db.Box(box.left, box.top, box.right, box.top + reach)]
        else:
            zones = [db.Box(box.left - reach, box.bottom, box.left, box.top),
                     db.Box(box.right, box.bottom, box.right + reach, box.top)]
        ends = []
        for zone in zones:
            nets = set()
            for head in (metal1 & db.Region(zone)).each():
                point = head.bbox().center()
                net = extractor.probe_net(metal1, point) if head.inside(point) else None
                if net is None:
                    raise MeasurementError(f"{where} has a head whose net cannot be found")
                nets.add(net.expanded_name().lower())
            if len(nets) != 1:
                raise MeasurementError(f"{where} has {len(nets)} nets at one end, not one")
            ends.append(nets.pop())
        units.append(DrawnUnit(box.center().x * layout.dbu, box.center().y * layout.dbu,
                               box.width() * layout.dbu, box.height() * layout.dbu, tuple(ends)))
    if not units:
        raise MeasurementError(f"{cell} in {path} has no resistor body")
    return units


def place(extracted, drawn, schematic):
    """Each extracted unit's drawn body and schematic name, matched by its place along the chains from
    the ports. The three must agree in chains, lengths, last nets and dummies."""
    extracted_order, extracted_dummies, extracted_last = chains({unit.name: unit.ends for unit in extracted})
    drawn_order, drawn_dummies, drawn_last = chains(dict(enumerate(unit.ends for unit in drawn)))
    schematic_order, schematic_dummies, schematic_last = chains({unit.name: unit.ends for unit in schematic})
    if schematic_dummies:
        raise MeasurementError(f"the schematic has {len(schematic_dummies)} dummies")
    if len(extracted_dummies) != len(drawn_dummies):
        raise MeasurementError(f"the extraction has {len(extracted_dummies)} dummies and the drawing "
                               f"{len(drawn_dummies)}")
    for name, order in (("extraction", extracted_order), ("drawing", drawn_order)):
        if set(order) != set(schematic_order):
            lengths = {start: sum(key[0] == start for key in order) for start in CHAIN_STARTS}
            expected = {start: sum(key[0] == start for key in schematic_order) for start in CHAIN_STARTS}
            raise MeasurementError(f"the {name}'s chains hold {lengths} units and the schematic's {expected}")
    for start in CHAIN_STARTS:
        if extracted_last[start] != schematic_last[start]:
            raise MeasurementError(f"the extraction's chain from {start} ends on {extracted_last[start]}, "
                                   f"the schematic's on {schematic_last[start]}")
        if not drawn_last[start].startswith("$") and drawn_last[start] != schematic_last[start]:
            raise MeasurementError(f"the drawing's chain from {start} ends on {drawn_last[start]}, "
                                   f"the schematic's on {schematic_last[start]}")
    return {extracted_order[key]: Placement(schematic_order[key], drawn[drawn_order[key]])
            for key in schematic_order}


def centroid(placements):
    units = [placement.drawn for placement in placements.values()]
    return sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units)


def scaled(text, cell, factors, name):
    """The cell's subcircuit renamed, with the named units' bodies lengthened by their factors."""
    lines = subcircuit(text, cell)
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(cell)}", rf"\g<1>{name}", lines[0], flags=re.I)
    done = set()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in factors:
            length = value(parameters(tokens[5:])["l"])
            lines[index] = re.sub(r"(?i)(?<=\s)l=\S+", f"l={length * factors[tokens[0]]:.10g}", line)
            # a unit left as it was would hide the gradient, and an exact drawing reads the same
            written = value(parameters(lines[index].split()[5:])["l"])
            if abs(written / (length * factors[tokens[0]]) - 1) > 1e-9:
                raise MeasurementError(f"unit {tokens[0]} was not rescaled")
            done.add(tokens[0])
    missing = set(factors) - done
    if missing:
        raise MeasurementError(f"{cell} has no unit {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def rejection_db(differential, common, floor=FLOOR_DB):
    """Common-mode rejection in dB from the magnitudes of the differential and common-mode responses."""
    if not (math.isfinite(differential) and math.isfinite(common)) or differential <= 0 or common < 0:
        raise MeasurementError(f"differential {differential} and common {common} give no rejection")
    if common <= differential * 10 ** (-floor / 20):
        return floor
    return 20 * math.log10(differential / common)


def results(text):
    """{(gradient, level): {"common": magnitude, "differential": magnitude}} from a deck's lines
    "result GRADIENT common|differential LEVEL MAGNITUDE"."""
    found = {}
    for name, kind, level, magnitude in re.findall(r"^result (\S+) (common|differential) (\S+) (\S+)\s*$", text, re.M):
        pair = found.setdefault((name, level), {})
        if kind in pair:
            raise MeasurementError(f"{name} at {level} V has two {kind} results")
        pair[kind] = value(magnitude)
    return found


def worst_rejections(found, names, levels, gain, tolerance):
    """Each gradient's worst rejection over the levels, in dB, once every differential gain is within
    tolerance of gain."""
    worst = {}
    for name in names:
        for level in levels:
            pair = found.get((name, level))
            if not pair or set(pair) != {"common", "differential"}:
                raise MeasurementError(f"{name} at {level} V was not measured")
            if abs(pair["differential"] - gain) > tolerance:
                raise MeasurementError(f"{name} at {level} V has a differential gain of {pair['differential']:.4g}, "
                                       f"not {gain:.4g}")
            rejection = rejection_db(pair["differential"], pair["common"])
            worst[name] = min(worst.get(name, rejection), rejection)
    return worst
