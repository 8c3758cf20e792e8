import pytest

from block import pin_access
from block.pin_access import PinAccessError

WIDTH, HEIGHT = 960, 3330


class Named:
    def __init__(self, name):
        self.name = name

    def getName(self):
        return self.name


class Box:
    def __init__(self, layer, left, bottom, right, top):
        self.layer, self.corners = Named(layer), (left, bottom, right, top)

    def getTechLayer(self):
        return self.layer

    def xMin(self):
        return self.corners[0]

    def yMin(self):
        return self.corners[1]

    def xMax(self):
        return self.corners[2]

    def yMax(self):
        return self.corners[3]


class MPin:
    def __init__(self, boxes):
        self.boxes = boxes

    def getGeometry(self):
        return self.boxes


class MTerm(Named):
    def __init__(self, name, boxes):
        super().__init__(name)
        self.pins = [MPin(boxes)]

    def getMPins(self):
        return self.pins


class AccessPoint:
    def __init__(self, layer, x, y):
        self.layer, self.point = Named(layer), [x, y]

    def getLayer(self):
        return self.layer

    def getPoint(self):
        return self.point


class ITerm:
    def __init__(self, mterm, points, net="n", kind="SIGNAL"):
        self.mterm, self.points, self.net, self.kind = mterm, points, net, kind

    def getMTerm(self):
        return self.mterm

    def getPrefAccessPoints(self):
        return self.points

    def getNet(self):
        return self.net

    def getSigType(self):
        return self.kind


class Master(Named):
    def getWidth(self):
        return WIDTH

    def getHeight(self):
        return HEIGHT


class Inst(Named):
    def __init__(self, name, orientation, iterms, cell="sky130_dc_sc_lv__inv_1"):
        super().__init__(name)
        self.master, self.orientation, self.iterms = Master(cell), orientation, iterms

    def getMaster(self):
        return self.master

    def getOrient(self):
        return self.orientation

    def getITerms(self):
        return self.iterms


class Block:
    def __init__(self, insts):
        self.insts = insts

    def getInsts(self):
        return self.insts


# pin A of a cell 0.96 wide: li1 from y 1.21 to 2.49, off the row's middle so that MX moves it
PIN_A = [Box("li1", 145, 1210, 335, 2490)]


def inverter(name, orientation, x, y, **fields):
    return Inst(name, orientation, [ITerm(MTerm("A", PIN_A), [AccessPoint("li1", x, y)], **fields)])


@pytest.mark.parametrize("orientation, expected", [("R0", (240, 925)), ("MX", (240, 2405)), ("MY", (720, 925)),
                                                   ("R180", (720, 2405))])
def test_point_in_the_cell_frame(orientation, expected):
    assert pin_access.to_cell(orientation, 240, 925, WIDTH, HEIGHT) == expected
    assert pin_access.to_cell(orientation, *expected, WIDTH, HEIGHT) == (240, 925)


@pytest.mark.parametrize("orientation", ["R90", "MXR90", ""])
def test_orientation_of_no_row_cell_fails(orientation):
    with pytest.raises(PinAccessError):
        pin_access.to_cell(orientation, 0, 0, WIDTH, HEIGHT)


def test_instances_of_one_cell_and_orientation_make_one_row():
    block = Block([inverter("a", "R0", 240, 1295), inverter("b", "R0", 240, 1295), inverter("c", "MX", 240, 925)])
    text = pin_access.table(pin_access.collect(block), 1000, "build/block/6_final.odb")
    assert text.splitlines() == [
        "# written by make pin-access (openroad -python block/pin_access.py) from build/block/6_final.odb; do not edit",
        "cell,orientation,pin,layer,x,y,cell_x,cell_y,instances",
        "sky130_dc_sc_lv__inv_1,MX,A,li1,0.240,0.925,0.240,2.405,1",
        "sky130_dc_sc_lv__inv_1,R0,A,li1,0.240,1.295,0.240,1.295,2",
    ]


def test_instances_that_chose_different_points_keep_both():
    block = Block([inverter("a", "R0", 240, 1295), inverter("b", "R0", 240, 1665)])
    rows = pin_access.table(pin_access.collect(block), 1000, "x").splitlines()[2:]
    assert rows == ["sky130_dc_sc_lv__inv_1,R0,A,li1,0.240,1.295,0.240,1.295,1",
                    "sky130_dc_sc_lv__inv_1,R0,A,li1,0.240,1.665,0.240,1.665,1"]


def test_supply_and_unconnected_pins_are_left_out():
    supply = ITerm(MTerm("VPWR", []), [], kind="POWER")
    loose = ITerm(MTerm("B", PIN_A), [], net=None)
    block = Block([Inst("a", "R0", [supply, loose, ITerm(MTerm("A", PIN_A), [AccessPoint("li1", 240, 1295)])])])
    assert pin_access.collect(block) == [("sky130_dc_sc_lv__inv_1", "R0", "A", "li1", 240, 1295, 240, 1295)]


def test_pin_without_a_preferred_point_fails():
    block = Block([Inst("a", "R0", [ITerm(MTerm("A", PIN_A), [])])])
    with pytest.raises(PinAccessError, match="a/A .* has no preferred access point"):
        pin_access.collect(block)


# pin A placed MX lies from y 0.84 to 2.12 and from x 0.145 to 0.335
@pytest.mark.parametrize("x, y", [(145, 840), (335, 2120), (240, 840), (240, 2120)])
def test_point_on_the_pin_edge_is_kept(x, y):
    assert len(pin_access.collect(Block([inverter("a", "MX", x, y)]))) == 1


@pytest.mark.parametrize("x, y, layer", [(144, 925, "li1"), (336, 925, "li1"), (240, 839, "li1"), (240, 2121, "li1"),
                                         (240, 2405, "li1"), (240, 925, "met1")])
def test_point_outside_the_pin_fails(x, y, layer):
    block = Block([Inst("a", "MX", [ITerm(MTerm("A", PIN_A), [AccessPoint(layer, x, y)])])])
    with pytest.raises(PinAccessError, match="lies outside the pin"):
        pin_access.collect(block)


def test_block_without_signal_pins_fails():
    with pytest.raises(PinAccessError):
        pin_access.collect(Block([Inst("tap", "R0", [ITerm(MTerm("VPWR", []), [], kind="POWER")])]))


def test_missing_database_fails(tmp_path):
    assert pin_access.main([str(tmp_path / "none.odb"), str(tmp_path / "out.csv")]) == 1
    assert not (tmp_path / "out.csv").exists()
