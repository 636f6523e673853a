import argparse
import re
import sys
import tomllib
from contextlib import contextmanager
from pathlib import Path

import gdstk

from porvane import cores, kit as kits
from porvane.draw import DrawError
from porvane.primitives import ParameterError, cap_array, diff_route, guard_ring, mirror, pair, read_params, resistor_array

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

GENERATORS = {
    "pair": pair,
    "mirror": mirror,
    "guard_ring": guard_ring,
    "resistor_array": resistor_array,
    "cap_array": cap_array,
    "diff_route": diff_route,
}

PARAMS = {
    "pair": pair.PairParams,
    "mirror": mirror.MirrorParams,
    "guard_ring": guard_ring.GuardRingParams,
    "resistor_array": resistor_array.ResistorArrayParams,
    "cap_array": cap_array.CapArrayParams,
    "diff_route": diff_route.DiffRouteParams,
}


def read_cells(path):
    """Each cell of a parameter file as (generator, parameters). Anything unreadable ends the run with one line naming the file."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise SystemExit(f"{path}: not UTF-8 text (at byte {error.start})")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{path}: not valid TOML: {error}")
    cells = []
    for generator, entries in data.items():
        if generator not in GENERATORS:
            raise SystemExit(f"{path}: unknown generator {generator} (known: {', '.join(GENERATORS)})")
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SystemExit(f"{path}: {generator} must be an array of tables, each cell under its own [[{generator}]]")
        for number, entry in enumerate(entries, 1):
            name = entry.get("name")
            cell = name if isinstance(name, str) else f"#{number}"
            try:
                cells.append((generator, read_params(PARAMS[generator], cell, entry)))
            except ParameterError as error:
                raise SystemExit(f"{path}: {generator} {error}")
    if not cells:
        raise SystemExit(f"{path}: no cells (each cell is a [[generator]] table, the generator one of {', '.join(GENERATORS)})")
    return cells


def each_spec(spec):
    """The cores of one cell: a generator names none, one, or a tuple of them."""
    if spec is None:
        return ()
    return spec if isinstance(spec, tuple) else (spec,)


@contextmanager
def named(generator, source):
    """A cell's refusal or drawing error, naming the generator and, when known, the file that the cell came from."""
    where = f"{source}: {generator}" if source is not None else generator
    try:
        yield
    except ParameterError as error:
        raise ParameterError(f"{where} {error.cell}", error.parameter, error.message) from None
    except DrawError as error:
        raise DrawError(f"{where} {error}") from None


def build(cells, out="build", kit=None, sources=None):
    """Validate every cell, make the missing cores in one call, then write GDS and SPICE.

    A cell may place cells listed before it, by name. sources names the file of each cell, for the errors."""
    kit = kit or kits.load()
    sources = sources or [None] * len(cells)
    plans = []
    known = {}
    for (generator, params), source in zip(cells, sources):
        with named(generator, source):
            if not NAME.fullmatch(params.name) or params.name in known:
                raise ParameterError(params.name, "name", "must be a new identifier of letters, digits and underscores")
            module = GENERATORS[generator]
            sizes = module.validate(params, kit, known)
            known[params.name] = module.netlist(params, sizes)
            known[params.name].extent = sizes.extent
            plans.append((module, params, sizes, module.core_spec(params, sizes), generator, source))
    paths = cores.ensure(kit, {spec for plan in plans for spec in each_spec(plan[3])}, Path(out) / "cores")
    drawn = {}
    for module, params, sizes, spec, generator, source in plans:
        if isinstance(spec, tuple):
            core = tuple(cores.load(paths[one], one.key) for one in spec)
        else:
            core = cores.load(paths[spec], spec.key) if spec is not None else None
        with named(generator, source):
            drawn[params.name] = module.draw(params, sizes, kit, core, drawn)

    # Files only once every cell is drawn, so a refused cell leaves none
    written = []
    for module, params, sizes, *_ in plans:
        cell = drawn[params.name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        gds = Path(out) / "gds" / f"{params.name}.gds"
        spice = Path(out) / "spice" / f"{params.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(gds))
        spice.write_text(known[params.name].text())
        written.append((gds, spice))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.build")
    parser.add_argument("cells", nargs="+", help="parameter files (TOML)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    cells = []
    sources = []
    for path in args.cells:
        read = read_cells(path)
        cells += read
        sources += [path] * len(read)
    try:
        written = build(cells, args.out, sources=sources)
    except (ParameterError, kits.KitError, cores.CoreError, DrawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for gds, spice in written:
        print(f"wrote {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
