# ORFS design configuration of sar_ctrl on ihp-sg13g2
export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export SAFTEMP_FLOW = $(SAFTEMP_ROOT)/flow/openroad
export VERILOG_FILES = $(SAFTEMP_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAFTEMP_FLOW)/sar_ctrl.sdc
export SAFTEMP_SDC = $(SDC_FILE)

# The platform's Liberty is an older copy of the kit's. We repair against the same views that run.py times.
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Scan registers stay out, as in the Yosys netlist for the transistor benches
export DONT_USE_CELLS = sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Both corners are repaired, and the tree obeys the kit's fanout limit of 8.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC's port budgets count from the built tree, so timing is repaired after it is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAFTEMP_FLOW)/post_cts.tcl

# Tracks on the cells' grid route in a third of the time.
export MAKE_TRACKS = $(SAFTEMP_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SAFTEMP_FLOW)/fastroute.tcl

# Fill goes in after detailed routing. The decap cells carry Metal1 straps across the row, which would short the
# signal wires there, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
