import random

import klayout.db as kdb
import pytest

from porvane import build
from porvane.checks.shield_tied import shield_tied
from porvane.primitives import ParameterError, diff_route

Route = diff_route.DiffRouteParams

# A set of the random review whose two ties on a 3 um run overlapped before a run with room for one tie got one
# (design review, DF2). The set whose cuts stood too close across a corner is route_narrow of cells/primitives.toml,
# which signoff's drc judges in every run.
SHORT_RUN = Route("route_t", [[0, 0], [0.69, 0]], "Metal3", "Metal1", 0.21, 0.5, 2.5)


def cuts(gds, kit, level):
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layer(f"Via{level}"))
    return layout, kdb.Region(layout.top_cell().begin_shapes_rec(index))


def test_short_run_holds_one_tie_on_each_shield_line(tmp_path, kit):
    (gds, _), = build.build([("diff_route", SHORT_RUN)], tmp_path, kit)
    side = kit.rule_nm("V1_a")
    for level in (1, 2):
        layout, region = cuts(gds, kit, level)
        assert region.count() == 2
        # The two cuts stand apart, each of the kit's one size
        assert region.merged().count() == 2
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in region.each())} == {(side, side)}


def random_sets(seed, count):
    """Route sets drawn at random: Metal2 to Metal5 over any lower metal, lines of 0.2 to 2 um, spacings of 0.21 to
    1 um, one to six runs of 3 to 33.5 um turning each way, tie pitches of 1 to 10 um."""
    rng = random.Random(seed)
    sets = []
    for number in range(count):
        top = rng.randrange(1, 5)
        metal, shield = diff_route.METALS[top], diff_route.METALS[rng.randrange(0, top)]
        width = rng.choice([0.2, 0.21, 0.3, 0.4, 0.5, 0.6, 1.0, 2.0])
        spacing = rng.choice([0.21, 0.22, 0.24, 0.3, 0.5, 1.0])
        x = y = 0.0
        points = [[x, y]]
        axis = rng.randrange(2)
        for _ in range(rng.randrange(1, 7)):
            length = rng.choice([3, 5, 8, 12, 20, 33.5]) * rng.choice([1, -1])
            x, y = (x + length, y) if axis == 0 else (x, y + length)
            points.append([round(x, 3), round(y, 3)])
            axis ^= 1
        sets.append(Route(f"route_r{number}", points, metal, shield, width, spacing, rng.choice([1.0, 2.5, 5.0, 10.0])))
    return sets


def test_random_sets_build_with_every_shield_tied(tmp_path, kit):
    # The forty sets of the random review (seed 7). The generator now accepts 16 of them, all among the 24 that it
    # accepted when the review's scratch run passed them through signoff's drc and pex
    accepted = []
    for params in random_sets(7, 40):
        try:
            diff_route.validate(params, kit)
        except ParameterError as error:
            assert error.parameter in ("width", "spacing", "path", "tie_pitch")
            continue
        accepted.append(params)
    assert len(accepted) == 16
    build.build([("diff_route", params) for params in accepted], tmp_path, kit)
    for params in accepted:
        gds = tmp_path / "gds" / f"{params.name}.gds"
        assert shield_tied(gds, params.name, kit, params.name, (params.metal, params.shield_metal)) == []
