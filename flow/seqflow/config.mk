export DESIGN_NAME = doolatch_sequencer
export DESIGN_NICKNAME = seqflow
export PLATFORM = ihp-sg13g2

SEQFLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# The netlist is the one the macro testbench simulates (rtl/sequencer.mk), so
# the driver hands it in as SYNTH_NETLIST_FILES and the flow's own synthesis
# is skipped.
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(SEQFLOW_DIR)/constraint.sdc

export CORNERS = slow fast

# floorplan
# The core edges lie on the 0.48 um site and 0.42 um track grid, and the
# power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(SEQFLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQFLOW_DIR)/fastroute.tcl

# clock tree
# clock_tree.tcl builds the tree and has clock_tree_synthesis skip the clock.
export PRE_CTS_TCL = $(SEQFLOW_DIR)/clock_tree.tcl

export HOLD_SLACK_MARGIN = 0.05

# Each output register drives its port alone, as the RTL intends, so the flow
# adds no port buffers.
export DONT_BUFFER_PORTS = 1

# Decap cells break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
