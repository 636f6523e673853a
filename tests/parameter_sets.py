from porvane import build, ngspice

CELLS = "cells/primitives.toml"


def parameter_sets(generator):
    """Each cell of that generator in the project's parameter file, by name."""
    return {params.name: params for kind, params in build.read_cells(CELLS) if kind == generator}


def built_netlists(out, kit, generator):
    """The SPICE files of every cell of that generator, built into out."""
    cells = [cell for cell in build.read_cells(CELLS) if cell[0] == generator]
    return [spice for _, spice in build.build(cells, out, kit)]


def cells_file(tmp_path, generator, names, body):
    """A parameter file of one cell of generator for each name, all with the parameters of body (TOML lines), for the
    check commands."""
    path = tmp_path / "cells.toml"
    path.write_text("".join(f'[[{generator}]]\nname = "{name}"\n{body}\n' for name in names))
    return str(path)


def stand_in_netlist(tmp_path, lines):
    """Stand-in subcircuits, a line of SPICE an item, written to a file in tmp_path: the includes of a bench run."""
    path = tmp_path / "stand_ins.spice"
    path.write_text("\n".join(lines) + "\n")
    return [path]


def bench_figures(deck, tmp_path, includes, counts):
    """The figures of one run of a deck, each holding its count of values (one a set of cells it reads)."""
    result = ngspice.run(deck, tmp_path / "run", includes=includes)
    for name, count in counts.items():
        assert len(result[name]) == count, f"{name}: {len(result[name])} values, not {count}"
    return result
