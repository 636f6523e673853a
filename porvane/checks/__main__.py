import argparse
import sys
from pathlib import Path

from porvane import build, kit as kits
from porvane.checks import CheckError
from porvane.checks.centroid import caps_centroid, centroid
from porvane.checks.dummies_tied import bars_tied, caps_tied, dummies_tied
from porvane.checks.ring_closed import ring_closed
from porvane.checks.shield_tied import shield_tied
from porvane.checks.unit_orientation import unit_orientation

from porvane.primitives import mirror, pair

# Generators of matched transistors, each with the rail nets of a cell of its parameters, and of resistor arrays
MATCHED = {"pair": pair.rails, "mirror": mirror.rails}
ARRAYS = ("resistor_array",)


def finger_rails(generator, params):
    """The nets that a cell's dummy fingers tie to, or None where it has no transistor."""
    if generator in ARRAYS:
        return ("VSS", "B") if params.switch_w else None
    return MATCHED[generator](params)


BAR_RAILS = ("VSS",)

# Generators of MIM capacitor arrays, and the rail that both plates of their dummy units tie to
CAP_ARRAYS = ("cap_array",)
CAP_RAILS = ("VSS",)

# Generators of shielded routes
ROUTES = ("diff_route",)


def each_cell(args, generators, check_one, verdict):
    """check_one on the GDS of every cell of those generators in the parameter files; the number of failed cells."""
    entries = [(generator, params) for path in args.cells for generator, params in build.read_cells(path) if generator in generators]
    if not entries:
        print(f"{args.check}: no {' or '.join(generators)} in {', '.join(args.cells)}", file=sys.stderr)
        return 1
    failed = 0
    for generator, params in entries:
        try:
            findings = check_one(generator, params, Path(args.gds) / f"{params.name}.gds")
        except CheckError as error:
            findings = [f"{params.name}: cannot check: {error}"]
        for finding in findings:
            print(f"{args.check}: {finding}")
        failed += bool(findings)
    print(f"{args.check}: {len(entries) - failed} of {len(entries)} {verdict}")
    return failed


def rings(args, kit):
    def check_one(generator, params, path):
        return ring_closed(path, params.name, params.around or tuple(params.inner), kit)

    return each_cell(args, ("guard_ring",), check_one, "rings closed")


def dummies(args, kit):
    def check_one(generator, params, path):
        if generator in CAP_ARRAYS:
            return caps_tied(path, params.name, kit, CAP_RAILS)
        findings = []
        if generator in ARRAYS:
            findings += bars_tied(path, params.name, kit, BAR_RAILS)
        rails = finger_rails(generator, params)
        if rails is not None:
            findings += [finding for finding in dummies_tied(path, params.name, kit, rails) if finding not in findings]
        return findings

    return each_cell(args, (*MATCHED, *ARRAYS, *CAP_ARRAYS), check_one, "cells tied")


def centroids(args, kit):
    def check_one(generator, params, path):
        if generator in CAP_ARRAYS:
            return caps_centroid(path, params.name, kit, CAP_RAILS)
        return centroid(path, params.name, kit, finger_rails(generator, params))

    return each_cell(args, (*MATCHED, *CAP_ARRAYS), check_one, "cells centred")


def orientations(args, kit):
    def check_one(generator, params, path):
        return unit_orientation(path, params.name, kit)

    return each_cell(args, ARRAYS, check_one, "arrays in one direction")


def shields(args, kit):
    def check_one(generator, params, path):
        return shield_tied(path, params.name, kit, params.name, (params.metal, params.shield_metal))

    return each_cell(args, ROUTES, check_one, "routes with every shield tied")


COMMANDS = {
    "rings": ("every guard ring closed around its guarded box", rings),
    "dummies": ("every gate and capacitor plate named, and every dummy finger, bar and capacitor unit tied to a rail", dummies),
    "centroids": ("the matched groups of every cell and capacitor array share one centroid", centroids),
    "orientation": ("every unit resistor of every array runs in one direction", orientations),
    "shields": ("every shield shape of every route on the net of its VSS pin, and its P, N and VSS each one net", shields),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.checks")
    commands = parser.add_subparsers(dest="check", required=True)
    for name, (summary, run) in COMMANDS.items():
        command = commands.add_parser(name, help=summary)
        command.add_argument("gds", help="folder of built GDS files")
        command.add_argument("--cells", nargs="+", default=["cells/primitives.toml"], help="parameter files (TOML)")
        command.set_defaults(run=run)
    args = parser.parse_args(argv)
    try:
        kit = kits.load()
    except kits.KitError as error:
        print(f"{args.check}: {error}", file=sys.stderr)
        return 1
    return 1 if args.run(args, kit) else 0


if __name__ == "__main__":
    sys.exit(main())
