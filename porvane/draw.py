import gdstk


class DrawError(Exception):
    pass


def um(value_nm):
    return value_nm / 1000.0


class Drawing:
    """A gdstk cell drawn in integer nanometres on the kit's grid."""

    def __init__(self, kit, name):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.grid = kit.grid_nm

    # SHAPES

    def _check_grid(self, values):
        for value in values:
            if value % self.grid:
                raise DrawError(f"{self.cell.name}: coordinate {value} nm is off the {self.grid} nm grid")

    def rect(self, layer, box, purpose="drawing"):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.cell.name}: empty box {box} on {layer}")
        self._check_grid(box)
        number, datatype = self.kit.layer(layer, purpose)
        self.cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))

    def label(self, layer, text, point, purpose):
        number, datatype = self.kit.layer(layer, purpose)
        self.cell.add(gdstk.Label(text, (um(point[0]), um(point[1])), layer=number, texttype=datatype))

    def place(self, core, x, y):
        self._check_grid((x, y))
        self.cell.add(gdstk.Reference(core, (um(x), um(y))))

    # CUTS

    def cut_array(self, cut, box, size, space, margin_x, margin_y, array_space=None, array_count=None):
        """Centre as many cuts as fit in box, each at least margin from its edges.

        An array of more than array_count rows and columns takes the wider array_space."""
        x0, y0, x1, y1 = box

        def fit(pitch_space):
            return ((x1 - x0 - 2 * margin_x + pitch_space) // (size + pitch_space),
                    (y1 - y0 - 2 * margin_y + pitch_space) // (size + pitch_space))

        columns, rows = fit(space)
        if array_count is not None and columns > array_count and rows > array_count:
            space = array_space
            columns, rows = fit(space)
        if columns < 1 or rows < 1:
            raise DrawError(f"{self.cell.name}: no {cut} fits in {box}")
        used_x = columns * size + (columns - 1) * space
        used_y = rows * size + (rows - 1) * space
        start_x = self.snap(x0 + (x1 - x0 - used_x) // 2)
        start_y = self.snap(y0 + (y1 - y0 - used_y) // 2)
        for column in range(columns):
            for row in range(rows):
                cx = start_x + column * (size + space)
                cy = start_y + row * (size + space)
                self.rect(cut, (cx, cy, cx + size, cy + size))

    def snap(self, value):
        return (value // self.grid) * self.grid

    def contacts(self, box, margin_x=None, margin_y=None):
        rule = self.kit.rule_nm
        margin_x = rule("Cnt_c") if margin_x is None else margin_x
        margin_y = rule("Cnt_c") if margin_y is None else margin_y
        self.cut_array("Cont", box, rule("Cnt_a"), rule("Cnt_b"), margin_x, margin_y,
                       rule("Cnt_b1"), int(self.kit.rule("Cnt_b1_nr")))

    def vias(self, level, box, along_x=None):
        """Cuts of Via<level> filling box, which the metals below and above must both cover. The endcap is kept along x
        where along_x, along y where not, and along the box's longer side where it is not given."""
        rule = self.kit.rule_nm
        prefix = "V1" if level == 1 else "Vn"
        side, enclosure, endcap = via_rules(self.kit, level)
        x0, y0, x1, y1 = box
        if along_x is None:
            along_x = x1 - x0 >= y1 - y0
        margin_x, margin_y = (endcap, enclosure) if along_x else (enclosure, endcap)
        self.cut_array(f"Via{level}", box, side, rule(f"{prefix}_b"), margin_x, margin_y,
                       rule(f"{prefix}_b1"), int(self.kit.rule(f"{prefix}_b1_nr")))

    # COMPOSITES

    @property
    def implant_margin(self):
        return implant_margin(self.kit)

    def tap(self, box, kind, margin_x=None, margin_y=None):
        """Substrate (ptap) or well (ntap) tie: diffusion, contacts and Metal1 over box."""
        self.rect("Activ", box)
        if kind == "ptap":
            self.rect("pSD", grow(box, self.implant_margin))
        elif kind != "ntap":
            raise DrawError(f"unknown tap kind {kind}")
        self.contacts(box, margin_x, margin_y)
        self.rect("Metal1", box)

    def tap_ring(self, outer, width, kind):
        """A closed tie ring of width inside outer; returns its four side boxes (bottom, top, left, right)."""
        rule = self.kit.rule_nm
        sides = ring(outer, width)

        # The side arrays keep one contact space clear of the corner arrays in the bottom and top boxes
        corner_margin = rule("Cnt_b") - rule("Cnt_c")
        for box in sides[:2]:
            self.tap(box, kind)
        for box in sides[2:]:
            self.tap(box, kind, margin_y=corner_margin)
        return sides

    def pin(self, metal, box, net):
        """Port of net on metal: a pin shape and its label, both in this cell."""
        self.rect(metal, box, "pin")
        centre = (self.snap((box[0] + box[2]) // 2), self.snap((box[1] + box[3]) // 2))
        self.label(metal, net, centre, "pin")
        self.label(metal, net, centre, "text")


def via_rules(kit, level):
    """Cut side, the least enclosure of a cut by both its metals, and the least endcap, of Via<level>, in nm."""
    rule = kit.rule_nm
    prefix = "V1" if level == 1 else "Vn"
    return rule(f"{prefix}_a"), max(rule(f"{prefix}_c"), rule("Mn_c")), max(rule(f"{prefix}_c1"), rule("Mn_c1"))


def ring(outer, width):
    """Four boxes of a closed rectangular ring, corners owned by the top and bottom sides."""
    x0, y0, x1, y1 = outer
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]


def grow(box, distance):
    x0, y0, x1, y1 = box
    return (x0 - distance, y0 - distance, x1 + distance, y1 + distance)


def implant_margin(kit):
    """How far a ptap's pSD reaches past its diffusion."""
    return kit.rule_nm("pSD_c1") + 2 * kit.grid_nm
