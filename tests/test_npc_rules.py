import pytest

from layout import build, lef, npc_rules
from cases import npc_case

LIMIT = npc_rules.POLY_LICON_ENCLOSURE
SPACE = npc_rules.GATE_SPACE
SIZE = npc_case.LICON_SIZE
X0, Y0, X1, Y1 = npc_case.NPC_BOX
GX0, GY0, GX1, GY1 = npc_case.GATE


def faults(tmp_path, **case):
    return npc_rules.faults(npc_case.write(tmp_path / "case.gds", **case), npc_case.CELL)


def test_clean_case(tmp_path):
    assert faults(tmp_path) == []


# the licon's lower left corner at the limit's enclosure, then one 5 nm step less, on each side
SIDES = {
    "left": lambda e: (X0 + e, 1.4),
    "right": lambda e: (X1 - e - SIZE, 1.4),
    "bottom": lambda e: (1.5, Y0 + e),
    "top": lambda e: (1.5, Y1 - e - SIZE),
}


@pytest.mark.parametrize("side", SIDES)
def test_poly_licon_enclosure_at_the_limit_passes(tmp_path, side):
    assert faults(tmp_path, licons=[SIDES[side](LIMIT)]) == []


@pytest.mark.parametrize("side", SIDES)
def test_poly_licon_enclosure_past_the_limit_fails(tmp_path, side):
    (line,) = faults(tmp_path, licons=[SIDES[side](LIMIT - 0.005)])
    assert line.startswith("licon.15:")


@pytest.mark.parametrize("order", [1, -1])
def test_each_short_enclosure_is_named_in_either_order(tmp_path, order):
    licons = [(X0 + LIMIT - 0.005, 1.4), (2.0, 1.4)][::order]
    (line,) = faults(tmp_path, licons=licons)
    assert f"({X0 + LIMIT - 0.005 + SIZE / 2:.3f}, {1.4 + SIZE / 2:.3f})" in line


def test_poly_licon_without_npc_fails(tmp_path):
    (line,) = faults(tmp_path, npc=None)
    assert line.startswith("licon.15:")


def test_licon_on_diffusion_needs_no_npc(tmp_path):
    assert faults(tmp_path, diff_licons=[(3.0, 0.2)]) == []


def test_poly_licon_in_a_subcell_is_checked(tmp_path):
    (line,) = faults(tmp_path, licons=[(X0 + LIMIT - 0.005, 1.4)], nested=True)
    assert line.startswith("licon.15:")


# npc beside the gate at the spacing, then one 5 nm step nearer; no poly licons
GATE_SIDES = {
    "above": lambda s: (0.0, GY1 + s, 4.0, 2.0),
    "below": lambda s: (0.0, -1.0, 4.0, GY0 - s),
    "right": lambda s: (GX1 + s, 0.0, 4.0, 2.0),
    "left": lambda s: (-1.0, 0.0, GX0 - s, 2.0),
}


@pytest.mark.parametrize("side", GATE_SIDES)
def test_npc_at_the_gate_spacing_passes(tmp_path, side):
    assert faults(tmp_path, licons=[], npc=GATE_SIDES[side](SPACE)) == []


@pytest.mark.parametrize("side", GATE_SIDES)
def test_npc_nearer_the_gate_fails(tmp_path, side):
    (line,) = faults(tmp_path, licons=[], npc=GATE_SIDES[side](SPACE - 0.005))
    assert line.startswith("npc.4:")


def test_npc_over_the_gate_fails(tmp_path):
    (line,) = faults(tmp_path, licons=[], npc=(0.0, 0.0, 4.0, 2.0))
    assert line.startswith("npc.4:")


def test_gate_spacing_is_euclidean_at_a_corner(tmp_path):
    # corner to corner 0.092 passes and 0.085 fails, though neither is nearer than 0.09 along an axis;
    # the kit's KLayout deck, run on both cases, gave the same verdicts
    assert faults(tmp_path, licons=[], npc=(GX1 + 0.065, GY1 + 0.065, 4.0, 2.0)) == []
    (line,) = faults(tmp_path, licons=[], npc=(GX1 + 0.060, GY1 + 0.060, 4.0, 2.0))
    assert line.startswith("npc.4:")


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError):
        npc_rules.faults(tmp_path / "none.gds", npc_case.CELL)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n")
    with pytest.raises(lef.LefError):
        npc_rules.faults(path, npc_case.CELL)


def test_missing_cell_fails(tmp_path):
    path = npc_case.write(tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="no cell"):
        npc_rules.faults(path, "nokit_cell")


@pytest.mark.parametrize("cell", sorted(build.FAMILIES))
def test_library_cells_keep_the_npc_rules(tmp_path, cell):
    gds, _ = build.build(cell, tmp_path)
    assert npc_rules.faults(gds, cell) == []
