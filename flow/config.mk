# ==================================================================================================
# config.mk    Stock OpenROAD flow settings, trim register
# ==================================================================================================
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG, results under WORK_HOME (flow/logic.sh).
DALGEM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
DALGEM_ROOT := $(patsubst %/,%,$(dir $(DALGEM_FLOW)))
DALGEM_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --- design ---------------------------------------------------------------------------------------
export DESIGN_NAME        = dalgem_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DALGEM_ROOT)/rtl/dalgem_trim.sv
export SDC_FILE           = $(DALGEM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --- corners: the kit's Liberty -------------------------------------------------------------------
# The kit's views (0.1.4), not the platform's older copies (0.1.3, other footprints), at every step.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(DALGEM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(DALGEM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(DALGEM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)
# Hold margin (ns): room for slack.tcl's 5% derate.
export HOLD_SLACK_MARGIN  = 0.1

# --- floorplan ------------------------------------------------------------------------------------
# The power ring (TopMetal1/2, 16.5 um outside the core) wants 20 um of margin; the TopMetal
# stripes (offset 13.6 um, pitch 75.6 um) want a core of about 100 um. Core on the site grid
# (0.48 um x 3.78 um): 208 sites by 25 rows.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20.16 22.68 120.00 117.18
export MAKE_TRACKS        = $(DALGEM_FLOW)/tracks.tcl
export IO_CONSTRAINTS     = $(DALGEM_FLOW)/pins.tcl
# Pins 12 um apart, so their labels don't overlap.
export PLACE_PINS_ARGS    = -min_distance 12

# --- clock tree -----------------------------------------------------------------------------------
# Leaves: Liberty's fanout limit of 8. Root: buffer distance 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# --- route ----------------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(DALGEM_FLOW)/fastroute.tcl
# Fill only: decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 7
