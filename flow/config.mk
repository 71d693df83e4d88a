# SITAD logic on ASAP7

export PLATFORM    = asap7
export DESIGN_NAME = sitad_logic
export ASAP7_USE_VT = LVT

export VERILOG_FILES = $(sort $(wildcard $(SITAD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SITAD_ROOT)/flow/sitad_logic.sdc

# Synthesise at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# Keep margin for the 5% derates and the routed wires
# Placement parasitics read the heavily loaded thermometer lines about 60 ps early, so setup
# keeps a wider margin than hold.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 80

# Repair setup and hold after the tree only
# The stock repair at the floorplan is left out for its CPU. After the tree the few paths
# that need it are the bank-line outputs with their switch loads, which it upsizes in about
# 20 s. The routed block is timed at both corners afterward, so every setup miss still shows
# in the bench.
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SITAD_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1

# Reuse the access points of global routing in detailed routing
# Global routing runs the router's pin access first and keeps its access points in the
# database. Nothing moves a cell between the two stages while the incremental repair is
# skipped, so detailed routing reads them, and its passes matched those of a run that repeats
# the pin access (about 90 s of CPU). These arguments replace the flow's own, so they repeat
# its report step and verbosity.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

# Map for area
# The area script maps the logic to about 11% fewer cells than the delay script (6,073
# against 6,838 after synthesis), and the routed block keeps +47.8 ps of setup at the slow
# corner.
export ABC_AREA = 1

# Give global routing most of M2
# M2 carries the cells' pin access. With the kit's reserve of a quarter on every layer the
# detailed router's first three passes left 1,128, 165 and 145 violations on this logic;
# with 80% of M2 reserved, global routing moves those wires up and they left 807, 92 and 52
# (flow/fastroute.tcl).
export FASTROUTE_TCL = $(SITAD_ROOT)/flow/fastroute.tcl

# Keep the run short
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP = 1
export SKIP_REPORT_METRICS = 1

# Map adders as Brent-Kung prefix trees
# The kit's adder map chains full-adder cells, which left 32-bit carries of about 800 ps at the
# slow corner on the PI filter's path.
export ADDER_MAP_FILE =
