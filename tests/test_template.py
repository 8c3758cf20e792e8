import re
from pathlib import Path

from layout import template

DOC = Path(__file__).resolve().parents[1] / "doc" / "library.rst"
ROW = re.compile(r"\* - (.+)\n\s+- ``(\w+)``\n\s+- (\S+)")


def documented():
    text = DOC.read_text()
    start = text.index(".. list-table:: Row template")
    end = text.index("\n\n", text.index("* - Item", start))
    while text.startswith("   ", end + 2):
        end = text.index("\n\n", end + 2)
    rows = {name: value for _, name, value in ROW.findall(text[start:end])}
    assert rows, "no rows found in the row template table"
    return rows


def numeric_constants():
    return {
        name: value
        for name, value in vars(template).items()
        if name.isupper() and isinstance(value, (int, float)) and name != "UNIT"
    }


def test_every_constant_is_documented_with_its_value():
    rows = documented()
    for name, value in numeric_constants().items():
        assert name in rows, f"{name} is missing from the row template table"
        assert float(rows[name]) == value, f"{name} is {value} in the code and {rows[name]} in the manual"


def test_every_documented_row_is_a_constant():
    constants = numeric_constants()
    for name in documented():
        assert name in constants, f"the manual lists {name}, which the template does not define"


def test_lvtn_and_gate_extents_agree():
    assert template.NFET_GATE_BOTTOM - template.LVTN_BOTTOM >= template.LVTN_GATE_ENCLOSURE - 1e-9
    assert template.LVTN_TOP - template.NFET_GATE_TOP >= template.LVTN_GATE_ENCLOSURE - 1e-9
    assert abs(template.NFET_GATE_TOP - template.NFET_GATE_BOTTOM - template.NFET_FINGER_MAX) < 1e-9
    assert abs(template.PFET_GATE_TOP - template.PFET_GATE_BOTTOM - template.PFET_FINGER_MAX) < 1e-9


def test_tracks_and_columns():
    assert [round(template.met1_track(j), 3) for j in (0, 8)] == [0.185, 3.145]
    assert round(template.column(2), 3) == 1.2
    assert 1.5 <= template.PFET_TO_NFET_RATIO <= 2.4


def test_routing_grids_put_wires_on_columns_and_tracks():
    from laygo2.object.database import Design

    from layout import devices

    design = Design(name="grid_case", libname="testlib")
    li1 = design.route(template.routing_grid(devices.mcon().template), [[2, 1], [2, 7]])
    met2 = design.route(template.met2_grid(devices.via().template), [[1, 2], [1, 3]])
    assert li1.layer[0] == "li1" and met2.layer[0] == "met2"
    assert li1.xy.tolist() == [[1200, 555], [1200, 2775]]
    assert met2.xy.tolist() == [[720, 925], [720, 1295]]
    assert (li1.hextension, li1.vextension) == (85, 85)
