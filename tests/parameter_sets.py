from porvane import build

CELLS = "cells/primitives.toml"


def parameter_sets(generator):
    """Each cell of that generator in the project's parameter file, by name."""
    return {params.name: params for kind, params in build.read_cells(CELLS) if kind == generator}


def built_netlists(out, kit, generator):
    """The SPICE files of every cell of that generator, built into out."""
    cells = [cell for cell in build.read_cells(CELLS) if cell[0] == generator]
    return [spice for _, spice in build.build(cells, out, kit)]
