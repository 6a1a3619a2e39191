export DESIGN_NAME = rotsar_sar
export PLATFORM    = ihp-sg13g2

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rotsar_sar.sv
export SDC_FILE      = $(FLOW_DIR)/rotsar_sar.sdc

# The stock Yosys read_verilog takes the engine as written, so read_slang is
# not needed. Area mapping is enough at 600 kHz.
export ABC_AREA = 1

# CORNERS
# The slow and fast Liberty views come from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty holds every pin to a fanout of 8, the clock tree included. At 100 um
# between buffers the root drove all 16 leaf buffers of this small core.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The smallest buffer keeps the tree's power down at 600 kHz, and the clock
# pins still see under 140 ps of slew at the slow corner.
export CTS_BUF_LIST = sg13g2_buf_1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 1

# Fill goes in after detailed routing. Decap cells carry Metal1 across the row,
# so plain fill is used to keep the routed Metal1 clear.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
