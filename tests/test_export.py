import gdstk
import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text

from layout.export import ExportError, write_gds
from layout.layers import LAYERS

# an L-shaped leaf: a 0.2 by 0.1 bar at the origin and a 0.05 by 0.3 post on its left end
BAR = (0.0, 0.0, 0.2, 0.1)
POST = (0.0, 0.1, 0.05, 0.4)

# where the bar lands for an instance at (1, 1), worked out for each orientation
EXPECTED_BAR = {
    "R0": (1.0, 1.0, 1.2, 1.1),
    "MX": (1.0, 0.9, 1.2, 1.0),
    "MY": (0.8, 1.0, 1.0, 1.1),
    "R180": (0.8, 0.9, 1.0, 1.0),
    "R90": (0.9, 1.0, 1.0, 1.2),
    "R270": (1.0, 0.8, 1.1, 1.0),
}


def leaf():
    cell = gdstk.Cell("leaf_l")
    number, datatype = LAYERS["poly"]
    cell.add(gdstk.rectangle(BAR[:2], BAR[2:], layer=number, datatype=datatype))
    number, datatype = LAYERS["diff"]
    cell.add(gdstk.rectangle(POST[:2], POST[2:], layer=number, datatype=datatype))
    return cell


def design(transform):
    top = Design(name="top", libname="testlib")
    top.append(Rect(xy=np.array([[0, 0], [2000, 3330]]), layer=["boundary", "drawing"], name="outline"))
    top.append(Rect(xy=np.array([[100, 500], [300, 900]]), layer=["li1", "drawing"], hextension=10, vextension=20, name="wire"))
    top.append(Pin(xy=np.array([[100, 500], [300, 900]]), layer=["li1", "pin"], netname="A", name="A"))
    top.append(Text(xy=np.array([400, 200]), layer=["met1", "label"], text="note", name="note"))
    top.append(Instance(xy=np.array([1000, 1000]), libname="testlib", cellname="leaf_l", transform=transform, name="I0"))
    return top


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return sorted(tuple(round(v, 4) for v in (b.left, b.bottom, b.right, b.top))
                  for b in (p.bbox().to_dtype(layout.dbu) for p in region.each()))


@pytest.mark.parametrize("transform", sorted(EXPECTED_BAR))
def test_orientation(tmp_path, transform):
    path = tmp_path / "top.gds"
    write_gds(design(transform), {"leaf_l": leaf()}, path)
    layout, top = read(path)
    assert top.name == "top"
    assert boxes(layout, top, "poly") == [EXPECTED_BAR[transform]]
    instances = list(top.each_inst())
    assert len(instances) == 1
    assert layout.cell(instances[0].cell_index).name == "leaf_l"


def test_units_shapes_and_labels(tmp_path):
    path = tmp_path / "top.gds"
    write_gds(design("R0"), {"leaf_l": leaf()}, path)
    layout, top = read(path)
    assert layout.dbu == pytest.approx(0.001)
    assert boxes(layout, top, "boundary") == [(0.0, 0.0, 2.0, 3.33)]
    assert boxes(layout, top, "li1") == [(0.09, 0.48, 0.31, 0.92)]
    assert boxes(layout, top, "li1.pin") == [(0.1, 0.5, 0.3, 0.9)]
    assert top.dbbox() == db.DBox(0, 0, 2.0, 3.33)

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype, shape.dtext.x, shape.dtext.y)
    assert labels["A"] == (*LAYERS["li1.label"], pytest.approx(0.2), pytest.approx(0.7))
    assert labels["note"] == (*LAYERS["met1.label"], pytest.approx(0.4), pytest.approx(0.2))
    assert not any(layer == 0 for layer, *_ in labels.values())


def test_unknown_transform_fails(tmp_path):
    with pytest.raises(ExportError, match="transform"):
        write_gds(design("MXY"), {"leaf_l": leaf()}, tmp_path / "top.gds")


def test_unknown_leaf_fails(tmp_path):
    with pytest.raises(ExportError, match="unknown cell"):
        write_gds(design("R0"), {}, tmp_path / "top.gds")


def test_pin_on_drawing_purpose_fails(tmp_path):
    top = design("R0")
    top.append(Pin(xy=np.array([[0, 0], [10, 10]]), layer=["li1", "drawing"], netname="B", name="B"))
    with pytest.raises(ExportError, match="not a pin purpose"):
        write_gds(top, {"leaf_l": leaf()}, tmp_path / "top.gds")


def test_unknown_layer_fails(tmp_path):
    top = design("R0")
    top.append(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["nolayer", "drawing"], name="odd"))
    with pytest.raises(ExportError, match="no gds layer"):
        write_gds(top, {"leaf_l": leaf()}, tmp_path / "top.gds")
