import argparse
import sys
from pathlib import Path

from porvane import build, kit as kits
from porvane.checks import CheckError
from porvane.checks.centroid import centroid
from porvane.checks.dummies_tied import dummies_tied
from porvane.checks.ring_closed import ring_closed
from porvane.primitives import mirror, pair

# Generators of matched devices, each with the rail nets of a cell of its parameters
CHECKED = {"pair": pair.rails, "mirror": mirror.rails}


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
        return dummies_tied(path, params.name, kit, CHECKED[generator](params))

    return each_cell(args, CHECKED, check_one, "cells tied")


def centroids(args, kit):
    def check_one(generator, params, path):
        return centroid(path, params.name, kit, CHECKED[generator](params))

    return each_cell(args, CHECKED, check_one, "cells centred")


COMMANDS = {
    "rings": ("every guard ring closed around its guarded box", rings),
    "dummies": ("every gate named and every dummy tied to a rail", dummies),
    "centroids": ("the matched groups of every cell share one centroid", centroids),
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
