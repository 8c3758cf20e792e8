export DESIGN_NAME = central_block
export PLATFORM = sky130dclv

export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

export DIE_AREA = 0 0 40.32 36.63
export CORE_AREA = 4.8 3.33 35.52 33.3

# every instance of the netlist stays (dont_touch); the PDN step lifts the mark,
# because pdngen connects no supply pin of an instance that holds it (ODB-0383)
export POST_SYNTH_TCL = $(BLOCK_HOME)/dont_touch.tcl
export PRE_PDN_TCL = $(BLOCK_HOME)/touch.tcl
export POST_PDN_TCL = $(BLOCK_HOME)/dont_touch.tcl
