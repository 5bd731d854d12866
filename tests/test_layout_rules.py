# Layout rule tests

from ottswitchsizer.layout_geometry import GRID
from ottswitchsizer.layout_rules import APART, ISLAND_ISLAND, ISLAND_NWELL, ROW_SHIFTS, WELL_SPACES


def test_apart_nets_name_each_other():
    for net, partner in APART.items():
        assert APART[partner] == net
    print("nets kept in opposite channels:", sorted(APART))


def test_well_spaces_agree_both_ways():
    # The space from deep n-well to n-well must be the same seen from either side
    assert dict(WELL_SPACES["island"]) == {"island": ISLAND_ISLAND, "nwell": ISLAND_NWELL}
    assert dict(WELL_SPACES["nwell"]) == {"island": ISLAND_NWELL}
    print(f"island to island {ISLAND_ISLAND} nm, island to n-well {ISLAND_NWELL} nm")


def test_row_shifts_lie_on_the_grid():
    assert ROW_SHIFTS[0] == 0 and all(shift % GRID == 0 for shift in ROW_SHIFTS)
    print(f"{len(ROW_SHIFTS)} row shifts up to {ROW_SHIFTS[-1]} nm")
