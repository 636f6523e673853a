import dataclasses
import json
import math
import typing


class ParameterError(ValueError):
    """A parameter set that the generator refuses, naming the parameter."""

    def __init__(self, cell, parameter, message):
        super().__init__(f"{cell}: parameter {parameter}: {message}")
        self.cell = cell
        self.parameter = parameter
        self.message = message


# Largest side of any primitive cell, in nm. The filter's whole core is about 500 um on a side (250,000 um2), and its
# longest parts, the tuned rppd arrays of 8 legs of up to about 100 units of 2 um bars, come to about 260 um. A
# primitive past 1 mm has no place in the filter. The side bounds size only: the memory that signoff needs grows with
# the number of shapes, which each generator bounds with a count of its own.
MAX_SIDE = 1_000_000


def check_side(cell, parameter, side_nm, what="the cell"):
    """Refuse a side past MAX_SIDE, naming the parameter that drives it; side_nm is the drawing's extent or a safe upper
    estimate of it, computed from the parameters before drawing."""
    if side_nm > MAX_SIDE:
        raise ParameterError(cell, parameter, f"{what} would be {microns(side_nm)} um on a side, over the {microns(MAX_SIDE)} um that a primitive may have")
    return side_nm


def check_slit(cell, parameter, kit, width_nm, what):
    """Refuse metal that would be wider than the kit lets metal be without slits (Slt_c of its DRC deck), naming the
    parameter that drives it; width_nm is the metal's narrower side, or a safe upper estimate of it."""
    most = kit.drc_rule_nm("Slt_c")
    if width_nm > most:
        raise ParameterError(cell, parameter, f"{what} would be {microns(width_nm)} um wide, over the {microns(most)} um that metal may be without slits")
    return width_nm


def microns(length_nm):
    """A length in nm written in um, to the nanometre."""
    return f"{length_nm / 1000:.3f}".rstrip("0").rstrip(".")


def whole(cell, parameter, number, least):
    """Refuse a count that is not a whole number of at least least."""
    if not isinstance(number, int) or isinstance(number, bool) or number < least:
        raise ParameterError(cell, parameter, f"must be a whole number of at least {least}, not {number!r}")


def on_grid(cell, parameter, value_um, grid_nm):
    nanometres = value_um * 1000
    if not math.isfinite(nanometres):
        raise ParameterError(cell, parameter, f"{value_um} um is not a length")
    rounded = round(nanometres)
    if abs(nanometres - rounded) > 1e-6 or rounded % grid_nm:
        raise ParameterError(cell, parameter, f"{value_um} um is off the {grid_nm} nm grid")
    return int(rounded)


def read_params(kind, cell, values):
    """The parameter dataclass kind from one cell's values as read from a file, each value of its field's annotated type.

    A list field is annotated list[X] or tuple[X, ...] to have its items checked as X."""
    fields = {field.name: field for field in dataclasses.fields(kind)}
    types = typing.get_type_hints(kind)
    for parameter, value in values.items():
        if parameter not in fields:
            raise ParameterError(cell, parameter, f"not a parameter of this generator (known: {', '.join(fields)})")
        if not fits(value, types[parameter]):
            raise ParameterError(cell, parameter, f"{json.dumps(value, default=str)} is not {describe(types[parameter])}")
    for parameter, field in fields.items():
        if parameter not in values and field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING:
            raise ParameterError(cell, parameter, "not given, and it has no default")
    return kind(**values)


def fits(value, kind):
    # bool is a subclass of int, so true is refused explicitly where a number is expected
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    container = typing.get_origin(kind) or kind
    if container in (list, tuple):
        if not isinstance(value, (list, tuple)):
            return False
        items = typing.get_args(kind)
        return not items or all(fits(item, items[0]) for item in value)
    return isinstance(value, container)


def describe(kind):
    container = typing.get_origin(kind) or kind
    if container in (list, tuple):
        items = typing.get_args(kind)
        return f"a list, each item {describe(items[0])}" if items else "a list"
    names = {float: "a number", int: "a whole number", str: "a string", bool: "true or false"}
    return names.get(kind, f"a {container.__name__}")
