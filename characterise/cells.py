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
    timing_type: str = "combinational"

    def output_rises(self):
        """Output edge of each measured case: the input edge (r, f) of a combinational arc, the output edge of a clock arc."""
        if self.timing_type == "combinational":
            return {"r": self.sense == "positive_unate", "f": self.sense == "negative_unate"}
        return {"r": True, "f": False}


@dataclass
class LatchSpec:
    data: str
    enable: str
    state: str = "IQ"
    state_complement: str = "IQ_N"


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
    latch: LatchSpec | None = None

    def states(self):
        """Every assignment of the inputs, in binary order."""
        count = len(self.inputs)
        return [{pin: (code >> (count - 1 - k)) & 1 for k, pin in enumerate(self.inputs)} for code in range(2 ** count)]

    def leakage_states(self):
        """Input states, and for a latch the stored value as its output pin, in binary order; a transparent latch stores D."""
        if self.latch is None:
            return self.states()
        output = next(iter(self.outputs))
        found = []
        for state in self.states():
            for stored in (0, 1):
                if state[self.latch.enable] and stored != state[self.latch.data]:
                    continue
                found.append({**state, output: stored})
        return found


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
    "sky130_dc_sc_lv__dlxtp_1": CellSpec(
        name="sky130_dc_sc_lv__dlxtp_1",
        ports=["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
        inputs=["D", "GATE"],
        outputs={"Q": "IQ"},
        arcs=[
            ArcSpec("D", "Q", "positive_unate", sides=[{"GATE": 1}]),
            ArcSpec("GATE", "Q", "non_unate", timing_type="rising_edge"),
        ],
        footprint="sky130_dc_sc_lv__dlxtp",
        latch=LatchSpec(data="D", enable="GATE"),
    ),
}
