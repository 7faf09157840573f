import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# port text goes on the metal's own layer with this datatype, over metal of the top cell
LABEL_DATATYPE = 25

CONTACT = 0.16
VIA = 0.19
VIA_PAD = 0.29
CONTACT_PAD = 0.36
BAR = 0.6
BAR_GAP = 0.1


class Device:
    """A placed PCell: its Activ box, the centres of its source and drain strips, and its gates."""

    def __init__(self, activ, strips, gates):
        self.activ = activ
        self.strips = strips
        self.gates = gates

    @property
    def centre(self):
        return (self.activ.left + self.activ.right) / 2


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, LABEL_DATATYPE)).insert(pya.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)

    # devices

    def variant(self, name, **parameters):
        return self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})

    def place(self, cell, x, y):
        """Places cell with its Activ's lower left corner at (x, y)."""
        activ = cell.dbbox_per_layer(self.layer("Activ"))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - activ.left, y - activ.bottom)))
        shift = pya.DVector(x - activ.left, y - activ.bottom)
        strips = sorted((shape.dbbox().center() + shift).x for shape in cell.shapes(self.layer("Metal1")).each())
        gates = sorted(((shape.dbbox().left + shift.x, shape.dbbox().right + shift.x)
                        for shape in cell.shapes(self.layer("GatPoly")).each()))
        return Device(activ.moved(shift), strips, gates)

    def row(self, cells, left, bottom, gap):
        """Places cells side by side from left, their Activ boxes gap apart."""
        devices = []
        x = left
        for cell in cells:
            devices.append(self.place(cell, x, bottom))
            x = devices[-1].activ.right + gap
        return devices

    def row_width(self, cells, gap):
        return sum(cell.dbbox_per_layer(self.layer("Activ")).width() for cell in cells) + gap * (len(cells) - 1)

    # wiring

    def via(self, x, y):
        self.square("Metal1", x, y, VIA_PAD)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, VIA_PAD)

    def via2(self, x, y):
        self.square("Metal2", x, y, VIA_PAD)
        self.square("Via2", x, y, VIA)
        self.square("Metal3", x, y, VIA_PAD)

    def track(self, y, left, right, width):
        self.box("Metal2", left, y - width / 2, right, y + width / 2)

    def spine(self, x, bottom, top, width):
        self.box("Metal1", x - width / 2, bottom, x + width / 2, top)

    def gate_stub(self, device, side):
        """Joins the device's gates by a poly bar beyond Activ on side ("top" or "bottom"), with a contact
        at the device's centre; returns the contact's centre."""
        sign = 1 if side == "top" else -1
        edge = device.activ.top if side == "top" else device.activ.bottom
        near, far = edge + sign * BAR_GAP, edge + sign * (BAR_GAP + BAR)
        self.box("GatPoly", device.gates[0][0], min(near, far), device.gates[-1][1], max(near, far))
        x, y = device.centre, (near + far) / 2 + sign * 0.05
        self.square("Cont", x, y, CONTACT)
        self.square("Metal1", x, y, CONTACT_PAD)
        return x, y

    def gate_to_strip(self, device, contact):
        """Ties the gate contact to the strip under it, for diodes and dummies."""
        x, y = contact
        edge = device.activ.top if y > device.activ.top else device.activ.bottom
        self.box("Metal1", x - CONTACT / 2, min(y, edge), x + CONTACT / 2, max(y, edge))

    def riser(self, x, y, track_y):
        """Metal1 from a gate contact at (x, y) to a Metal2 track at track_y."""
        self.box("Metal1", x - VIA_PAD / 2, min(y, track_y), x + VIA_PAD / 2, max(y, track_y))
        self.via(x, track_y)

    def strap(self, devices, nets, tracks, width):
        """Joins each strip to the Metal2 track of its net across the devices' Activ, one via a strip.
        nets gives each device's strip nets; tracks maps a net to its track's height.
        Returns the left and right ends of each net's vias."""
        ends = {}
        for device, strip_nets in zip(devices, nets):
            for x, net in zip(device.strips, strip_nets):
                self.via(x, tracks[net])
                left, right = ends.get(net, (x, x))
                ends[net] = (min(left, x), max(right, x))
        for net, (left, right) in ends.items():
            self.track(tracks[net], left - VIA_PAD / 2, right + VIA_PAD / 2, width)
        return ends


# upper metals, for the cap_cmim plates and the via stacks that reach them
LAYERS.update({"Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)})

VIA_PITCH = 0.5


def stack(canvas, x, y, bottom, top, columns=2, rows=2):
    """The kit's via_stack from layer bottom to layer top, centred at (x, y), columns by rows of vias
    below Metal5 and one TopVia1."""
    # the PCell compares its counts as numbers, so they are not passed as strings
    cell = canvas.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                               "vn_columns": columns, "vn_rows": rows})
    canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def place_turned(canvas, cell, x, y, layer="GatPoly"):
    """Places cell turned a quarter to the left, the lower left corner of its box on layer at (x, y);
    returns that box as placed."""
    turned = cell.dbbox_per_layer(canvas.layer(layer)).transformed(pya.DTrans(pya.DTrans.R90))
    shift = pya.DVector(x - turned.left, y - turned.bottom)
    canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, shift)))
    return turned.moved(shift)


def via_column(canvas, x, bottom, top):
    """Vias up a source or drain strip from bottom to top, on a Metal1 bar over the strip."""
    count = int((top - bottom - VIA_PAD) // VIA_PITCH) + 1
    canvas.box("Metal1", x - VIA_PAD / 2, bottom, x + VIA_PAD / 2, top)
    for index in range(count):
        canvas.via(x, bottom + VIA_PAD / 2 + VIA_PITCH * index)


# rows of units strapped on Metal2 to Metal3 spines in a channel on the cell's left
UNIT_GAP = 0.6
TRACK = 0.6
TRACK_PITCH = 0.9
TIE = 1.0
TIE_GAP = 0.8
SPINE = 0.4
POWER_SPINE = 1.2


class Unit:
    """One PCell of a row: its strips' nets from the left, and its gate's net (None for a dummy)."""

    def __init__(self, cell, strips, gate):
        self.cell = cell
        self.strips = strips
        self.gate = gate


def rail_of(kind):
    return "VDD" if kind in ("pmosHV", "ntap1") else "VSS"


class Channel:
    """Metal3 spines left of x = 0, one a net in the order given, nearest first, and the rows of units
    whose strips and gates are strapped to them. reached keeps the heights at which each spine is met."""

    def __init__(self, canvas, nets):
        self.canvas = canvas
        self.spines = {}
        self.reached = {}
        x = -2.0
        for net in nets:
            width = self.spine_width(net)
            self.spines[net] = x - width / 2
            x -= width + 0.3

    @staticmethod
    def spine_width(net):
        return POWER_SPINE if net in ("VDD", "VSS") else SPINE

    def mos(self, kind, finger, length, fingers, drain, gate, source):
        cell = self.canvas.variant(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
        return Unit(cell, [source if i % 2 == 0 else drain for i in range(fingers + 1)], gate)

    def dummy(self, kind, finger, length, rail=None):
        rail = rail or rail_of(kind)
        return Unit(self.canvas.variant(kind, w=f"{2 * finger:g}u", l=f"{length:g}u", ng=2), [rail] * 3, None)

    def to_spine(self, net, y, x):
        """Metal2 from x to the net's spine at height y."""
        spine = self.spines[net]
        self.canvas.track(y, spine - VIA_PAD / 2, x + VIA_PAD / 2, TRACK)
        self.canvas.via2(spine, y)
        self.reached.setdefault(net, []).append(y)

    @staticmethod
    def strip_tracks(units):
        return list(dict.fromkeys(net for unit in units for net in unit.strips))

    def depth(self, units):
        """Height a row needs below its Activ for strip tracks that do not fit over the shortest device."""
        nets = self.strip_tracks(units)
        height = min(unit.cell.dbbox_per_layer(self.canvas.layer("Activ")).height() for unit in units)
        if len(nets) == 1 or (height - 0.6) / (len(nets) - 1) >= TRACK_PITCH:
            return 0.4
        return 0.4 + len(nets) * TRACK_PITCH

    def row(self, units, floor):
        """Places units side by side above floor, straps their strips and gates to the spines;
        returns the devices, the row's top edge and the heights of its strip tracks."""
        canvas = self.canvas
        bottom = floor + TIE_GAP + self.depth(units)
        devices = canvas.row([unit.cell for unit in units], 0.0, bottom, UNIT_GAP)
        nets = self.strip_tracks(units)
        height = min(device.activ.height() for device in devices)
        if self.depth(units) > 0.4:
            heights = {net: bottom - 0.7 - TRACK_PITCH * index for index, net in enumerate(nets)}
        elif len(nets) == 1:
            heights = {nets[0]: bottom + height / 2}
        else:
            heights = {net: bottom + 0.3 + index * (height - 0.6) / (len(nets) - 1) for index, net in enumerate(nets)}
        heights = {net: round(y, 2) for net, y in heights.items()}

        # strips, run out below Activ where the tracks lie there
        right = {}
        for device, unit in zip(devices, units):
            for x, net in zip(device.strips, unit.strips):
                y = heights[net]
                if y < bottom:
                    canvas.box("Metal1", x - 0.08, y - VIA_PAD / 2, x + 0.08, bottom)
                canvas.via(x, y)
                right[net] = max(right.get(net, x), x)
        for net, x in right.items():
            self.to_spine(net, heights[net], x)

        # gates above the tallest device, dummies tied to their middle strip
        top = max(device.activ.top for device in devices)
        gates = [net for net in dict.fromkeys(unit.gate for unit in units) if net]
        gate_heights = {net: top + 1.2 + TRACK_PITCH * index for index, net in enumerate(gates)}
        right = {}
        for device, unit in zip(devices, units):
            contact = canvas.gate_stub(device, "top")
            if unit.gate is None:
                canvas.gate_to_strip(device, contact)
            else:
                canvas.riser(*contact, gate_heights[unit.gate])
                right[unit.gate] = max(right.get(unit.gate, contact[0]), contact[0])
        for net, x in right.items():
            self.to_spine(net, gate_heights[net], x)
        return devices, max([top + 0.9] + [y + TRACK / 2 for y in gate_heights.values()]), heights

    def tie(self, kind, floor, right, net=None):
        """A tie strip from the left edge to right, strapped to its net's spine (by default its rail's)
        with a via every 5 um; returns the strip's top."""
        net = net or rail_of(kind)
        bottom = floor + TIE_GAP
        self.canvas.place(self.canvas.variant(kind, w=f"{right:.2f}u", l=f"{TIE:g}u"), 0.0, bottom)
        y = bottom + TIE / 2
        vias = [0.5 + 5.0 * index for index in range(int((right - 1.0) // 5.0) + 1)]
        for x in vias:
            self.canvas.via(x, y)
        self.to_spine(net, y, vias[-1])
        return bottom + TIE

    def span(self, units):
        return self.canvas.row_width([unit.cell for unit in units], UNIT_GAP)

    def block(self, kind, rows, floor, net=None):
        """Rows each above a tie, with a last tie on top; returns the rows' devices and track heights,
        the block's right edge and the last tie's top."""
        right = max(self.span(units) for units in rows)
        floor = self.tie(kind, floor, right, net)
        placed = []
        for units in rows:
            devices, top, heights = self.row(units, floor)
            placed.append((devices, heights))
            if kind == "ntap1":
                self.canvas.box("pSD", -0.18, devices[0].activ.bottom - 0.4, devices[-1].activ.right + 0.18, top)
            floor = self.tie(kind, top, right, net)
        return placed, right, floor

    def draw_spines(self):
        """Each spine on Metal3 from the lowest to the highest height where it is met."""
        for net, heights in self.reached.items():
            width = self.spine_width(net)
            # at least 0.4 um long, for the area rule where a net meets its spine once
            self.canvas.box("Metal3", self.spines[net] - width / 2, min(heights) - 0.2,
                            self.spines[net] + width / 2, max(heights) + 0.2)
