"""What the characteriser needs to know of each cell: ports, function, arcs and states."""

from dataclasses import dataclass, field


@dataclass
class ArcSpec:
    related_pin: str
    pin: str
    sense: str
    # side inputs held for the arc; every state its when allows is run and the slowest written
    sides: list[dict] = field(default_factory=lambda: [{}])
    when: str = ""


@dataclass
class CellSpec:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: dict[str, str]
    arcs: list[ArcSpec]
    footprint: str = ""
    # output drive, in ns of settling per fF of load at each process, used to size transients
    tau_ns_per_ff: dict = field(default_factory=lambda: {"tt": 8.0, "ss": 40.0})

    def states(self):
        """Every assignment of the inputs, in binary order."""
        count = len(self.inputs)
        return [{pin: (code >> (count - 1 - k)) & 1 for k, pin in enumerate(self.inputs)} for code in range(2 ** count)]


def when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())


CELLS = {
    "sky130_dc_sc_lv__inv_1": CellSpec(
        name="sky130_dc_sc_lv__inv_1",
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        inputs=["A"],
        outputs={"Y": "(!A)"},
        arcs=[ArcSpec("A", "Y", "negative_unate")],
        footprint="sky130_dc_sc_lv__inv",
    ),
}
