# Layout builder tests

import pytest

from ottswitchsizer.layout_build import Builder, joined_wells
from ottswitchsizer.layout_geometry import Rect


@pytest.mark.parametrize("columns, vias, bars", [
    ([0, 300, 1000], [0, 1000], [(0, 300)]),
    ([0, 320], [0, 320], [(0, 320)]),
    ([0, 400], [0, 400], []),
])
def test_close_stubs_of_one_net_share_a_pad(columns, vias, bars):
    # Vias need 60 nm between their 260 nm pads, metal2 needs 140 nm
    builder = Builder("count", [], [], {})
    builder.track_vias("n1", columns, 0)
    assert [rect.cx for layer, rect in builder.plan.paint if layer == "via1"] == vias
    assert [(rect.x1, rect.x2) for layer, rect in builder.plan.paint if layer == "metal2"] == bars
    print(f"stubs at {columns}: vias at {vias}, bars {bars}")


@pytest.mark.parametrize("shared, joined", [
    (1000, [(0, 2000, 0, 2000), (2300, 4300, -1000, 1000), (4600, 6600, -1000, 1000), (2000, 2300, 0, 1000),
            (4300, 4600, -1000, 1000)]),
    (840, [(0, 2000, 0, 2000), (2300, 4300, -1160, 840), (4600, 6600, -1160, 840), (2000, 2300, 0, 840),
           (4300, 4600, -1160, 840)]),
    (835, [(0, 6600, -1165, 2000)]),
])
def test_joined_wells_fill_the_gaps(shared, joined):
    # Neighbours sharing less than the 840 nm minimum well width put the whole run in one box
    wells = [Rect(0, 0, 2000, 2000), Rect(2300, shared - 2000, 4300, shared), Rect(4600, shared - 2000, 6600, shared)]
    assert [(rect.x1, rect.x2, rect.y1, rect.y2) for rect in joined_wells(wells)] == joined
    print(f"wells sharing {shared} nm: {len(joined)} boxes")
