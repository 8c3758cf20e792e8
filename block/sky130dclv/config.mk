export PROCESS = 130

# tech and libraries
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_dc_sc_lv.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/sky130_dc_sc_lv_merged.lef

export LIB_FILES = $(PLATFORM_DIR)/lib/sky130_dc_sc_lv__tt_025C_0v50.lib \
                     $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/gds/sky130_dc_sc_lv.gds \
                     $(ADDITIONAL_GDS)

export DONT_USE_CELLS +=

# the library has no fill cell yet, so the tap cell fills every gap; an open gap
# would split the nwell, which runs 0.19 past each side edge of a cell
export FILL_CELLS ?= sky130_dc_sc_lv__tapvpwrvgnd_1

# synthesis
# the library has no tie cell, buffer, clock gate or adder yet, so TIEHI_CELL_AND_PORT,
# TIELO_CELL_AND_PORT, MIN_BUF_CELL_AND_PORTS, CLKGATE_MAP_FILE and ADDER_MAP_FILE are
# left unset and a design comes as a structural netlist (SYNTH_NETLIST_FILES)
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export ABC_DRIVER_CELL = sky130_dc_sc_lv__inv_1
export ABC_LOAD_IN_FF = 5

# sizing
export MATCH_CELL_FOOTPRINT = 1

# floorplan
export PLACE_SITE = unitlv

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

export TAP_CELL_NAME = sky130_dc_sc_lv__tapvpwrvgnd_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

export MACRO_PLACE_HALO ?= 40 40

# no buffer yet: repair_timing at floorplan stops with RSZ-0022, and the flow's switch
# puts remove_buffers in its place; tie fanout repair has no tie cell to use
export REMOVE_ABC_BUFFERS ?= 1
export SKIP_REPAIR_TIE_FANOUT ?= 1

# place
export PLACE_DENSITY ?= 0.50

# no buffer yet: port buffering and timing-driven placement are left out with the
# flow's switches; repair_design stops with RSZ-0022 and the flow has no switch to
# leave it out, so skip_resize.tcl replaces the command
export DONT_BUFFER_PORTS ?= 1
export GPL_TIMING_DRIVEN ?= 0
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/skip_resize.tcl

# cts
# no buffer yet: clock_tree_synthesis stops with RSZ-0110 and the flow has no switch
# to leave it out, so skip_cts.tcl replaces the command and the clock stays one routed
# net; the repair_timing after it stops with RSZ-0022 and is left out with its switch
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/skip_cts.tcl
export SKIP_CTS_REPAIR_TIMING ?= 1

# route
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5

export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# no buffer yet: the repair after global routing stops with RSZ-0022
export SKIP_INCREMENTAL_REPAIR ?= 1

# klayout technology file
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt

# metal fill rules
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json

export TEMPLATE_PGA_CFG ?= $(PLATFORM_DIR)/template_pga.cfg

# OpenRCX rules
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# IR drop
export PWR_NETS_VOLTAGES ?= VDD 0.5
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = sky130_dc_sc_lv__tapvpwrvgnd*
