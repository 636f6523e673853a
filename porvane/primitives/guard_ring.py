from dataclasses import dataclass

from porvane.draw import DrawError, Drawing, grow, implant_margin, ring
from porvane.kit import nm
from porvane.primitives import MAX_SIDE, ParameterError, check_side, check_slit, microns, on_grid
from porvane.spice import Subckt

KINDS = ("ptap", "ntap")
DEFAULT_NET = {"ptap": "VSS", "ntap": "VDD"}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
GUARDED = "GUARDED"  # instance name of the guarded cell

# Node of each kit device that lies in the substrate (a PMOS body is its NWell)
SUBSTRATE_NODE = {"sg13_lv_nmos": 3, "rppd": 2, "sg13_lv_pmos": None}

# Port routes out of a guarded cell, in nm
PIN_LENGTH = 600
ROUTE_CLEARANCE = 300  # from a route to other metal of the guarded cell
OVERHANG = 500  # of a route past the ring's outermost layer

# Tap area of one ring, in um2. Contacts fill the ring's diffusion at about 7.7 per um2, 64 bytes of GDS each, and a
# ring of 5000 um2 (2 um wide around a box 621 um on a side) made a GDS of 2.2 MB. A 1.2 um ring around 1 mm fits.
MAX_TAP_AREA = 5000


@dataclass(frozen=True)
class GuardRingParams:
    name: str
    kind: str  # ptap in the substrate, or ntap in its own NWell
    width: float  # um, of the diffusion, contacts and Metal1
    inner: tuple[float, ...] = ()  # guarded box x0, y0, x1, y1 in um
    around: str = ""  # or a cell of the same build, placed at the origin
    clearance: float = 1.0  # um, from the guarded box to the ring's diffusion
    net: str = ""  # by default the guarded cell's substrate net or VSS for ptap, and VDD for ntap


@dataclass(frozen=True)
class Sizes:
    width: int
    clearance: int
    inner: tuple  # nm, empty around a cell
    net: str
    guarded: Subckt  # None around a box
    ports: tuple
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing


def minimum_width(kit):
    """One contact with its Activ enclosure on both sides."""
    return kit.rule_nm("Cnt_a") + 2 * kit.rule_nm("Cnt_c")


def minimum_clearance(kit, kind, width):
    """Space from the guarded box that keeps the ring clean against any layer drawn up to the box's edge."""
    rule = kit.rule_nm
    metal = rule("M1_b")
    if width > rule("M1_e_w"):
        metal = rule("M1_e")
    if width > rule("M1_f_w"):
        metal = rule("M1_f")
    if kind == "ptap":
        return max(rule("NW_f"), rule("Act_b"), metal)
    return max(rule("NW_e") + max(rule("NW_b"), rule("NW_d"), rule("NW_f")), metal)


def substrate_nets(name, subckt, known):
    """Nets of subckt that lie in the substrate: the substrate nodes of its devices and of the cells it places."""
    nets = set(subckt.taps)
    for instance in subckt.instances:
        if instance.master in SUBSTRATE_NODE:
            node = SUBSTRATE_NODE[instance.master]
            if node is not None:
                nets.add(instance.nodes[node])
        elif instance.master in known:
            child = known[instance.master]
            outside = dict(zip(child.ports, instance.nodes))
            nets |= {outside.get(net, f"{instance.name}/{net}") for net in substrate_nets(name, child, known)}
        else:
            raise ParameterError(name, "around", f"{subckt.name} places {instance.master}, which is neither a kit device nor a cell built before it")
    return nets


def implant_clearance(drawing, guarded, box):
    """Least clearance at which a ptap ring's pSD keeps the pSD space from the guarded cell's own pSD; zero without pSD."""
    number, datatype = drawing.kit.layer("pSD")
    shapes = [_nm_box(polygon.bounding_box()) for polygon in guarded.get_polygons(layer=number, datatype=datatype)]
    if not shapes:
        return 0
    setback = min(min(shape[0] for shape in shapes) - box[0], min(shape[1] for shape in shapes) - box[1],
                  box[2] - max(shape[2] for shape in shapes), box[3] - max(shape[3] for shape in shapes))
    least = drawing.kit.rule_nm("pSD_b") + drawing.implant_margin - setback
    return max(0, -drawing.snap(-least))


def validate(params, kit, known=None):
    name = params.name
    known = known or {}
    if params.kind not in KINDS:
        raise ParameterError(name, "kind", f"unknown kind {params.kind!r} (known: {', '.join(KINDS)})")
    grid = kit.grid_nm
    width = on_grid(name, "width", params.width, grid)
    if width < minimum_width(kit):
        raise ParameterError(name, "width", f"{params.width} um is under the {minimum_width(kit) / 1000} um of one contacted tap")
    check_slit(name, "width", kit, width, "the ring's Metal1")
    clearance = on_grid(name, "clearance", params.clearance, grid)
    floor = minimum_clearance(kit, params.kind, width)
    if clearance < floor:
        raise ParameterError(name, "clearance", f"{params.clearance} um is under the {floor / 1000} um that a {params.kind} ring needs")
    if bool(params.inner) == bool(params.around):
        raise ParameterError(name, "inner", "give either an inner box or a cell to go around, not both or neither")

    inner = ()
    guarded = None
    if params.inner:
        if len(params.inner) != 4:
            raise ParameterError(name, "inner", f"{list(params.inner)} is not a box of four numbers x0, y0, x1, y1")
        inner = tuple(on_grid(name, "inner", value, grid) for value in params.inner)
        if inner[2] <= inner[0] or inner[3] <= inner[1]:
            raise ParameterError(name, "inner", f"{list(params.inner)} is an empty box")
    else:
        if params.around not in known:
            raise ParameterError(name, "around", f"{params.around!r} is not a cell built before this ring")
        guarded = known[params.around]

    # A ptap ring joins the guarded cell's substrate net through the substrate
    substrate = substrate_nets(name, guarded, known) if guarded is not None and params.kind == "ptap" else set()
    body = sorted(substrate & set(guarded.ports)) if substrate else []
    net = params.net or (body[0] if len(body) == 1 else DEFAULT_NET[params.kind])
    if not net.isidentifier():
        raise ParameterError(name, "net", f"{net!r} is not a net name")
    if substrate and net not in body:
        raise ParameterError(name, "net", f"{net} would be shorted through the substrate to {' and '.join(sorted(substrate))} of {params.around}, so a ptap ring around it must be on that net")
    ports = guarded.ports if guarded else ()
    if net not in ports:
        ports += (net,)
    extent = check_bounds(params, kit, inner, guarded, width, clearance)
    return Sizes(width=width, clearance=clearance, inner=inner, net=net, guarded=guarded, ports=ports, extent=extent)


def core_spec(params, sizes):
    return None


def draw_ring(drawing, guarded_box, width, clearance, kind):
    """A closed ring of kind around guarded_box; returns its side boxes and the box that holds every layer of it."""
    rule = drawing.kit.rule_nm
    inner = grow(guarded_box, clearance)
    outer = grow(inner, width)
    sides = drawing.tap_ring(outer, width, kind)
    if kind == "ntap":
        well = grow(outer, rule("NW_e"))
        for box in ring(well, width + 2 * rule("NW_e")):
            drawing.rect("NWell", box)
        return sides, well
    return sides, grow(outer, drawing.implant_margin)


def _nm_box(box):
    (x0, y0), (x1, y1) = box
    return tuple(nm(value) for value in (x0, y0, x1, y1))


def _bounding_box(cell, drawing):
    """The cell's extent, widened to the grid."""
    x0, y0, x1, y1 = _nm_box(cell.bounding_box())
    return drawing.snap(x0), drawing.snap(y0), -drawing.snap(-x1), -drawing.snap(-y1)


def _pins(cell, kit):
    """Each labelled pin of the cell's top level: net to (metal level, box in nm)."""
    found = {}
    for level, metal in enumerate(METALS, 1):
        layer = kit.layer(metal, "pin")
        boxes = [_nm_box(p.bounding_box()) for p in cell.polygons if (p.layer, p.datatype) == layer]
        for label in cell.labels:
            if (label.layer, label.texttype) != layer:
                continue
            x, y = (nm(value) for value in label.origin)
            for box in boxes:
                if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    found.setdefault(label.text, (level, box))
                    break
    return found


def _overlaps(a, b, space=0):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def _strap(pin, direction, reach):
    x0, y0, x1, y1 = pin
    return {
        "left": (reach[0], y0, x1, y1),
        "right": (x0, y0, reach[2], y1),
        "down": (x0, reach[1], x1, y1),
        "up": (x0, y0, x1, reach[3]),
    }[direction]


def _distances(pin, box):
    x0, y0, x1, y1 = pin
    return {"left": x0 - box[0], "right": box[2] - x1, "down": y0 - box[1], "up": box[3] - y1}


def _route(pin, level, box, reach, obstacles):
    """The lowest metal at or above Metal2 and the nearest side on which the pin can run straight out."""
    distances = _distances(pin, box)
    directions = sorted(distances, key=lambda d: (distances[d], d))
    for metal in range(max(level, 2), len(METALS) + 1):
        landings = [(k, pin) for k in range(level + 1, metal)]
        if any(_overlaps(area, other, ROUTE_CLEARANCE) for k, area in landings for other in obstacles[k]):
            continue
        for direction in directions:
            strap = _strap(pin, direction, reach)

            # Metal on the pin's own level that touches the pin is the pin's wire
            blocked = [other for other in obstacles[metal]
                       if _overlaps(strap, other, ROUTE_CLEARANCE) and not (metal == level and _overlaps(pin, other))]
            if not blocked:
                return metal, direction, strap
    return None


def _landing(drawing, pin):
    """The part of a pin that its route starts from, no wider on either side than metal may be without slits, so the
    strap that carries the pin's width out past the ring needs none."""
    most = drawing.kit.drc_rule_nm("Slt_c")
    box = list(pin)
    for axis in (0, 1):
        if pin[axis + 2] - pin[axis] > most:
            start = drawing.snap((pin[axis] + pin[axis + 2]) // 2) - drawing.snap(most // 2)
            box[axis], box[axis + 2] = start, start + drawing.snap(most)
    return tuple(box)


def _route_ports(drawing, guarded, ports, box, reach):
    kit = drawing.kit
    pins = _pins(guarded, kit)
    obstacles = {level: [_nm_box(p.bounding_box()) for p in guarded.get_polygons(layer=kit.layer(metal)[0], datatype=kit.layer(metal)[1])]
                 for level, metal in enumerate(METALS, 1)}
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DrawError(f"{drawing.cell.name}: {guarded.name} has no pin {', '.join(missing)} on metal in its top level")

    # Pins nearest an edge go first, so a long route does not block a short one
    for port in sorted(ports, key=lambda port: (min(_distances(pins[port][1], box).values()), port)):
        level, pin = pins[port]
        pin = _landing(drawing, pin)
        found = _route(pin, level, box, reach, obstacles)
        if found is None:
            raise DrawError(f"{drawing.cell.name}: no straight route on Metal2 to Metal5 takes {port} out of {guarded.name}")
        metal, direction, strap = found

        # VIA STACK ON THE PIN, THEN THE STRAP ACROSS THE RING
        for k in range(level, metal):
            if k > level:
                drawing.rect(METALS[k - 1], pin)
                obstacles[k].append(pin)
            drawing.vias(k, pin)
        drawing.rect(METALS[metal - 1], strap)
        obstacles[metal].append(strap)
        x0, y0, x1, y1 = strap
        end = {
            "left": (x0, y0, x0 + PIN_LENGTH, y1),
            "right": (x1 - PIN_LENGTH, y0, x1, y1),
            "down": (x0, y0, x1, y0 + PIN_LENGTH),
            "up": (x0, y1 - PIN_LENGTH, x1, y1),
        }[direction]
        drawing.pin(METALS[metal - 1], end, port)


def draw(params, sizes, kit, core=None, drawn=None):
    drawing = Drawing(kit, params.name)
    if params.around:
        guarded = drawn[params.around]
        box = _bounding_box(guarded, drawing)
        if params.kind == "ptap":
            least = implant_clearance(drawing, guarded, box)
            if sizes.clearance < least:
                raise ParameterError(params.name, "clearance", f"{params.clearance} um is under the {least / 1000} um that keeps the ring's pSD the pSD space (pSD.b) from the pSD of {params.around}")
        drawing.place(guarded, 0, 0)
    else:
        box = sizes.inner
    sides, extent = draw_ring(drawing, box, sizes.width, sizes.clearance, params.kind)

    # RING PORT AT THE CENTRE OF THE BOTTOM SIDE
    x0, y0, x1, y1 = sides[0]
    centre = drawing.snap((x0 + x1) // 2)
    drawing.pin("Metal1", (centre - PIN_LENGTH // 2, y0, centre + PIN_LENGTH // 2, y1), sizes.net)

    if params.around:
        ports = [port for port in sizes.guarded.ports if port != sizes.net]
        _route_ports(drawing, guarded, ports, box, grow(extent, OVERHANG))
    return drawing.cell


def netlist(params, sizes):
    subckt = Subckt(params.name, sizes.ports, taps=(sizes.net,) if params.kind == "ptap" else ())
    if sizes.guarded is not None:
        subckt.child(GUARDED, sizes.guarded.ports, sizes.guarded)
    return subckt


# BOUNDS, FROM THE PARAMETERS BEFORE DRAWING

def ring_extent(kit, kind, box, width, clearance, routes):
    """Width and height in nm of a ring of kind around a box of the size box, with its well or implant, and the port
    routes of a guarded cell past it."""
    margin = kit.rule_nm("NW_e") if kind == "ntap" else implant_margin(kit)
    if routes:
        margin += OVERHANG + kit.grid_nm  # the guarded cell's box is widened to the grid
    return tuple(size + 2 * (clearance + width + margin) for size in box)


def tap_area(box, width, clearance):
    """Area of the ring's diffusion in um2."""
    inner_width, inner_height = (size + 2 * clearance for size in box)
    return ((inner_width + 2 * width) * (inner_height + 2 * width) - inner_width * inner_height) / 1e6


def check_bounds(params, kit, inner, guarded, width, clearance):
    """The ring's extent, refused past MAX_SIDE or with a tap area past MAX_TAP_AREA, naming the width or the clearance
    when its least value alone would bring the ring within the bound, else the guarded box."""
    name = params.name
    if guarded is not None and not guarded.extent:
        raise ParameterError(name, "around", f"{params.around!r} carries no estimate of its size, so the ring around it cannot be bounded")
    box = guarded.extent if guarded is not None else (inner[2] - inner[0], inner[3] - inner[1])
    routes = guarded is not None
    trials = (("width", minimum_width(kit), clearance), ("clearance", width, minimum_clearance(kit, params.kind, width)))

    def cause(fits):
        return next((parameter for parameter, trial_width, trial_clearance in trials if fits(trial_width, trial_clearance)),
                    "around" if routes else "inner")

    area = tap_area(box, width, clearance)
    if area > MAX_TAP_AREA:
        parameter = cause(lambda trial_width, trial_clearance: tap_area(box, trial_width, trial_clearance) <= MAX_TAP_AREA)
        raise ParameterError(name, parameter, f"a {microns(width)} um ring around {microns(box[0])} by {microns(box[1])} um has {area:.7g} um2 "
                                              f"of tap, over the {MAX_TAP_AREA} um2 that a ring may have")
    found = ring_extent(kit, params.kind, box, width, clearance, routes)
    if max(found) > MAX_SIDE:
        parameter = cause(lambda trial_width, trial_clearance: max(ring_extent(kit, params.kind, box, trial_width, trial_clearance, routes)) <= MAX_SIDE)
        check_side(name, parameter, max(found), "the ring")
    return found
