CUT = """    Layer: mcon
      Partial area ratio:    0.18
      Required ratio:    3.00 (Gate area) 
      Cumulative area ratio:    0.18
      Required ratio:    0.00 (Cumulative area) 

"""

ROUTING = """    Layer: met1
      Partial area ratio:    0.51
      Required ratio:    0.00 (Gate area) 
      Cumulative area ratio:    0.51
      Required ratio:    0.00 (Cumulative area) 
      Partial area ratio:    2.48
      Required ratio:  400.00 (Side area) 
      Cumulative area ratio:    2.48
      Required ratio:    0.00 (Cumulative side area) 

"""

# the side-area ratio of met1 on the second flop, just over its limit
VIOLATED = ROUTING.replace("    2.48\n      Required ratio:  400.00 (Side area) ",
                           "  400.01\n      Required ratio:  400.00 (Side area) (VIOLATED)")

PIN_FIRST = "  Pin:   count_0/CLK (sky130_dc_sc_lv__dfxtp_1)\n"
PIN_SECOND = "  Pin:   count_1/CLK (sky130_dc_sc_lv__dfxtp_1)\n"


def report(second_routing=ROUTING):
    return ("Net: clk\n" + PIN_FIRST + CUT + ROUTING + "\n" + PIN_SECOND + CUT + second_routing + "\n"
            + "Net: dout\n")


CLEAN = report()
ONE_VIOLATION = report(VIOLATED)


def log(net_violations=0, pin_violations=0, returned=None, finished=True):
    lines = [
        "antenna net clk",
        "antenna input clk count_1/CLK sky130_dc_sc_lv__dfxtp_1",
        "antenna input clk count_0/CLK sky130_dc_sc_lv__dfxtp_1",
        "antenna net dout",
        f"[INFO ANT-0002] Found {net_violations} net violations.",
        f"[INFO ANT-0001] Found {pin_violations} pin violations.",
        f"antenna violations {net_violations if returned is None else returned}",
    ]
    if finished:
        lines.append("antenna done")
    return "\n".join(lines) + "\n"


LOG_CLEAN = log()
LOG_ONE_VIOLATION = log(1, 1)
