import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
        return self

    def n_plus(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        return self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def well(self, left, bottom, right, top):
        return self.box(NWELL, left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


# latch-up cases: one tie of 1 um x 1 um at (-3, 0), its nearest corner to the N+ area at (-2, 1)

def tie_and_n_plus(length):
    """N+ strip of the given length from x = 0; its far corner (length, 2) lies sqrt((length + 2)^2 + 1) from the tie."""
    return Drawing().tie(-3, 0, -2, 1).n_plus(0, 0, length, 2)


def n_plus_pair(near_first):
    """N+ areas whose far corners lie 8.062 um and 13.928 um from the tie, drawn in either order."""
    drawing = Drawing().tie(-3, 0, -2, 1)
    near, far = (0, 0, 6, 2), (0, 4, 11, 6)
    for area in ((near, far) if near_first else (far, near)):
        drawing.n_plus(*area)
    return drawing


def well_excused():
    """The 10 um strip beside a tie, and a far N+ area inside NWell."""
    return tie_and_n_plus(10).n_plus(40, 0, 42, 2).well(39, -1, 43, 3)


def latchup_clear():
    """No N+ area outside a well: only a tie and an N+ tap in NWell."""
    return Drawing().tie(-3, 0, -2, 1).n_plus(5, 0, 7, 2).well(4, -1, 8, 3)


# spacing cases: a wide line at x = 0 and a neighbour to its right

def wide_line(layer, width, length, space, neighbour_width, neighbour_length):
    return (Drawing().box(layer, 0, 0, width, length)
            .box(layer, width + space, 0, width + space + neighbour_width, neighbour_length))


def two_gaps(first_space, second_space):
    """One wide Metal1 line with a neighbour on each side, at the two spaces in drawing order."""
    return (Drawing().box(METAL1, 0, 0, 1, 5)
            .box(METAL1, 1 + first_space, 0, 1.2 + first_space, 3)
            .box(METAL1, -0.2 - second_space, 0, -second_space, 3))
