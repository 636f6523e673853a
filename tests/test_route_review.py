import klayout.db as kdb
import pytest

from porvane import build
from porvane.primitives import diff_route

Route = diff_route.DiffRouteParams

# Two sets of the random review that failed the kit's drc before the ties were moved: lines 0.2 um wide, whose tie cuts
# stood 219 nm apart across a corner, and a 3 um run whose two ties overlapped
CORNER = Route("route_t", [[0, 0], [-33.5, 0], [-33.5, 20], [-41.5, 20]], "Metal3", "Metal2", 0.2, 0.22, 2.5)
SHORT_RUN = Route("route_t", [[0, 0], [0.39, 0]], "Metal3", "Metal1", 0.21, 0.5, 2.5)


def cuts(gds, kit, level):
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layer(f"Via{level}"))
    return layout, kdb.Region(layout.top_cell().begin_shapes_rec(index))


@pytest.mark.parametrize("params", [CORNER, SHORT_RUN], ids=["corner", "short_run"])
def test_tie_cuts_keep_their_size_and_space(tmp_path, kit, params):
    (gds, _), = build.build([("diff_route", params)], tmp_path, kit)
    side = kit.rule_nm("Vn_a")
    levels = range(diff_route.METALS.index(params.shield_metal) + 1, diff_route.METALS.index(params.metal) + 1)
    for level in levels:
        space = kit.rule_nm("V1_b" if level == 1 else "Vn_b")
        layout, region = cuts(gds, kit, level)
        assert not region.is_empty()
        merged = region.merged()
        # Every cut stands alone and has the kit's one size
        assert merged.count() == region.count()
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in merged.each())} == {(side, side)}
        assert merged.space_check(round(space / 1000 / layout.dbu), False, kdb.Metrics.Euclidian).is_empty()


def test_short_run_holds_one_tie_on_each_shield_line(tmp_path, kit):
    (gds, _), = build.build([("diff_route", SHORT_RUN)], tmp_path, kit)
    for level in (1, 2):
        layout, region = cuts(gds, kit, level)
        assert region.count() == 2
