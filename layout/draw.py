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
