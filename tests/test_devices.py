import pytest

from layout import devices
from layout import template as t


@pytest.mark.parametrize("kind, width", [("nfet", 0.42), ("nfet", 0.74), ("pfet", 0.42), ("pfet", 1.12)])
def test_widths_at_the_limits_are_drawn(kind, width):
    leaf = devices.mos(kind, width)
    assert leaf.name.startswith(devices.PREFIX)


@pytest.mark.parametrize("kind, width", [("nfet", 0.415), ("nfet", 0.745), ("pfet", 0.415), ("pfet", 1.125)])
def test_widths_past_the_limits_fail(kind, width):
    with pytest.raises(ValueError, match="outside"):
        devices.mos(kind, width)


def test_gate_outside_the_template_extent_fails():
    with pytest.raises(ValueError, match="gate extent"):
        devices.mos("nfet", 0.42, bottom=t.NFET_GATE_BOTTOM - 0.005)
    with pytest.raises(ValueError, match="gate extent"):
        devices.mos("pfet", 1.0, bottom=t.PFET_GATE_TOP - 0.995)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="unknown"):
        devices.mos("nokit_fet", 0.42)


def test_licon_stack_counts():
    # 0.17 licons at 0.34 pitch inside 0.06 end enclosure
    assert len(devices.licon_stack(0.37, 0.79, 0.06)) == 1
    assert len(devices.licon_stack(1.96, 2.96, 0.06)) == 3
    assert devices.licon_stack(0.0, 0.63, 0.06) == pytest.approx([0.145, 0.485])
    with pytest.raises(ValueError, match="no room"):
        devices.licon_stack(0.0, 0.285, 0.06)


def test_leaf_names_carry_the_kit_device():
    assert "nfet_01v8_lvt" in devices.mos("nfet", 0.42).name
    assert "pfet_01v8" in devices.mos("pfet", 1.0).name


def test_chain_spacings_at_their_limits():
    # gates 0.36 apart leave exactly the 0.21 poly spacing; contacts 0.215 from a gate
    leaf = devices.chain("nfet", 0.42, [0.3, 1.09], [0.515, 0.875], "case_ok")
    assert leaf.name.endswith("case_ok")


@pytest.mark.parametrize("contacts, gates, message", [
    ([0.3, 1.085], [0.515, 0.87], "poly spacing"),
    ([0.3, 0.94], [0.51], "closer than"),
    ([0.3, 0.73], [], "no gate between"),
    ([0.3], [0.515], "start and end with a contact"),
])
def test_chain_just_past_its_limits_fails(contacts, gates, message):
    with pytest.raises(ValueError, match=message):
        devices.chain("nfet", 0.42, contacts, gates, "case_bad")


PFET_CHAIN = ([0.3, 0.73, 1.16], [0.515, 0.945])


@pytest.mark.parametrize("rows", [
    {0.73: [2.835]},
    {0.73: [1.965]},
    {0.3: [2.815]},
    {1.16: [1.985]},
    {0.73: [2.0, 2.34]},
])
def test_chain_licon_rows_at_their_limits(rows):
    # 0.04 of diffusion above and below an inner contact, 0.06 at an end contact
    leaf = devices.chain("pfet", 1.12, *PFET_CHAIN, "case_rows_ok", rows)
    (x, centres), = rows.items()
    pin = leaf.template.pins()[f"C{PFET_CHAIN[0].index(x)}"].xy * t.UNIT
    assert pin[0][1] == pytest.approx(min(centres) - devices.LICON / 2 - devices.LI_LICON_END)
    assert pin[1][1] == pytest.approx(max(centres) + devices.LICON / 2 + devices.LI_LICON_END)


@pytest.mark.parametrize("rows, message", [
    ({0.73: [2.84]}, "enclosure"),
    ({0.73: [1.96]}, "enclosure"),
    ({0.3: [2.82]}, "enclosure"),
    ({1.16: [1.98]}, "enclosure"),
    ({0.73: [2.0, 2.335]}, "licon spacing"),
    ({0.5: [2.4]}, "no contact"),
    ({0.73: []}, "no contact"),
])
def test_chain_licon_rows_just_past_their_limits_fail(rows, message):
    with pytest.raises(ValueError, match=message):
        devices.chain("pfet", 1.12, *PFET_CHAIN, "case_rows_bad", rows)
