"""What the characteriser needs to know of each cell: ports, function, arcs and states."""

from dataclasses import dataclass, field

from characterise import grid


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
class FlopSpec:
    data: str
    clock: str
    state: str = "IQ"
    state_complement: str = "IQ_N"


@dataclass
class PinPowerSpec:
    """Internal energy of an input pin's own edges under a when that holds every output."""
    pin: str
    when: str
    # levels of the other inputs and of the stored output; every state the when allows is run
    # and the greatest energy written
    states: list[dict]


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
    flop: FlopSpec | None = None
    pin_power: list[PinPowerSpec] = field(default_factory=list)
    # loads on the output, as indices of the load grid, at which setup and hold are bisected
    constraint_loads: tuple = (0, -1)

    @property
    def sequential(self):
        return self.latch or self.flop

    def constraint_loads_pf(self):
        return [grid.loads()[k] for k in self.constraint_loads]

    def states(self):
        """Every assignment of the inputs, in binary order."""
        count = len(self.inputs)
        return [{pin: (code >> (count - 1 - k)) & 1 for k, pin in enumerate(self.inputs)} for code in range(2 ** count)]

    def leakage_states(self):
        """Input states, and for a latch or flop the stored value as its output pin, in binary order;
        a transparent latch stores D."""
        if self.sequential is None:
            return self.states()
        output = next(iter(self.outputs))
        found = []
        for state in self.states():
            for stored in (0, 1):
                if self.latch is not None and state[self.latch.enable] and stored != state[self.latch.data]:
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
    "sky130_dc_sc_lv__schmittinv_1": CellSpec(
        name="sky130_dc_sc_lv__schmittinv_1",
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        inputs=["A"],
        outputs={"Y": "(!A)"},
        arcs=[ArcSpec("A", "Y", "negative_unate")],
        footprint="sky130_dc_sc_lv__schmittinv",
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
        pin_power=[
            PinPowerSpec("D", "!GATE", [{"GATE": 0, "Q": 0}, {"GATE": 0, "Q": 1}]),
            PinPowerSpec("GATE", "(D & Q) | (!D & !Q)", [{"D": 0, "Q": 0}, {"D": 1, "Q": 1}]),
        ],
    ),
    "sky130_dc_sc_lv__dfxtp_1": CellSpec(
        name="sky130_dc_sc_lv__dfxtp_1",
        ports=["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        inputs=["CLK", "D"],
        outputs={"Q": "IQ"},
        arcs=[ArcSpec("CLK", "Q", "non_unate", timing_type="rising_edge")],
        footprint="sky130_dc_sc_lv__dfxtp",
        flop=FlopSpec(data="D", clock="CLK"),
        # both loads stay: on the extracted flop, make liberty on commit fab32e1 printed 50 fF
        # holds greater than the 0.5 fF ones at 8 of 18 points at tt and 10 at ss (at most
        # +18.05 ns, hold_f_1_2 at ss), and 50 fF setups greater at 1 point at each corner
        constraint_loads=(0, -1),
        pin_power=[
            PinPowerSpec("CLK", "(D & Q) | (!D & !Q)", [{"D": 0, "Q": 0}, {"D": 1, "Q": 1}]),
            PinPowerSpec("D", "!CLK", [{"CLK": 0, "Q": 0}, {"CLK": 0, "Q": 1}]),
            PinPowerSpec("D", "CLK", [{"CLK": 1, "Q": 0}, {"CLK": 1, "Q": 1}]),
        ],
    ),
}
