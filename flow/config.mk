export DESIGN_NAME = hyddcc_ctrl
export PLATFORM    = ihp-sg13g2

# paths from this file, since the flow runs from $(FLOW_HOME)
HYDDCC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HYDDCC_ROOT := $(abspath $(HYDDCC_FLOW)/..)

export VERILOG_FILES = $(HYDDCC_ROOT)/rtl/hyddcc_ctrl.sv
export SDC_FILE      = $(HYDDCC_FLOW)/hyddcc_ctrl.sdc

# period from the SDC: SCLK at 10 MHz
export ABC_CLOCK_PERIOD_IN_PS = 100000

# slow and fast corners, from the kit's current Liberty
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock power ring needs a core at least 55 um wide and room outside it for the pins
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 30 30 90 90
export PLACE_DENSITY = 0.5

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS   = $(HYDDCC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HYDDCC_FLOW)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
