import importlib
import re

import pytest

from layout import build
from layout import template as t

CELLS = sorted(build.FAMILIES)


def module(cell):
    return importlib.import_module(build.FAMILIES[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_outline_is_a_whole_number_of_sites(cell):
    generator = module(cell)
    design = generator.generate()
    (boundary,) = [rect for rect in design.rects.values() if rect.layer[0] == "boundary"]
    (x0, y0), (x1, y1) = boundary.xy * t.UNIT
    assert (x0, y0) == (0, 0)
    assert x1 == pytest.approx(generator.SITES * t.SITE_WIDTH) and y1 == pytest.approx(t.ROW_HEIGHT)


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_are_li1_on_columns_over_two_tracks(cell):
    generator = module(cell)
    pins = {pin.netname: pin for pin in generator.generate().pins.values()}
    for name in generator.PINS:
        (x0, y0), (x1, y1) = pins[name].xy * t.UNIT
        column = ((x0 + x1) / 2 - t.COLUMN_OFFSET) / t.COLUMN_PITCH
        first = (y0 - t.MET1_TRACK_OFFSET) / t.MET1_TRACK_PITCH
        last = (y1 - t.MET1_TRACK_OFFSET) / t.MET1_TRACK_PITCH
        assert pins[name].layer[0] == "li1"
        assert column == pytest.approx(round(column))
        assert first == pytest.approx(round(first)) and last == pytest.approx(round(last))
        assert 1 <= round(first) < round(last) <= 7


def test_schmittinv_lef(tmp_path):
    gds, lef = build.build("sky130_dc_sc_lv__schmittinv_1", tmp_path)
    text = lef.read_text()
    assert gds.is_file()
    assert "  SIZE 5.280 BY 3.330 ;\n" in text
    assert re.search(r"PIN A\n    DIRECTION INPUT ;", text) and re.search(r"PIN Y\n    DIRECTION OUTPUT ;", text)
