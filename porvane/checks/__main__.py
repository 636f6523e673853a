import argparse
import sys
from pathlib import Path

from porvane import build, kit as kits
from porvane.checks import CheckError
from porvane.checks.ring_closed import ring_closed


def rings(args, kit):
    """ring_closed on the GDS of every guard ring of the parameter files; the number of failed rings."""
    entries = [params for path in args.cells for generator, params in build.read_cells(path) if generator == "guard_ring"]
    if not entries:
        print(f"rings: no guard_ring in {', '.join(args.cells)}", file=sys.stderr)
        return 1
    failed = 0
    for params in entries:
        guarded = params.around or tuple(params.inner)
        try:
            findings = ring_closed(Path(args.gds) / f"{params.name}.gds", params.name, guarded, kit)
        except CheckError as error:
            findings = [f"{params.name}: cannot check: {error}"]
        for finding in findings:
            print(f"rings: {finding}")
        failed += bool(findings)
    print(f"rings: {len(entries) - failed} of {len(entries)} rings closed")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.checks")
    commands = parser.add_subparsers(dest="check", required=True)
    ring_command = commands.add_parser("rings", help="every guard ring closed around its guarded box")
    ring_command.add_argument("gds", help="folder of built GDS files")
    ring_command.add_argument("--cells", nargs="+", default=["cells/primitives.toml"], help="parameter files (TOML)")
    args = parser.parse_args(argv)
    try:
        kit = kits.load()
    except kits.KitError as error:
        print(f"{args.check}: {error}", file=sys.stderr)
        return 1
    return 1 if rings(args, kit) else 0


if __name__ == "__main__":
    sys.exit(main())
