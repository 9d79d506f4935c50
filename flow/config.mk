# ORFS design configuration of tick_counter on sky130hd; flow/run.sh sets KALVIN_ROOT.
export DESIGN_NAME = tick_counter
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KALVIN_ROOT)/rtl/tick_counter.sv
export SDC_FILE      = $(KALVIN_ROOT)/flow/constraint.sdc

# Both digital corners bound the product's 1.62 to 1.98 V and 0 to 70 C. At 1.60 V the ss cells
# are slower at -40 C than at 100 C (temperature inversion: 0.6 ns less setup slack on this
# block), and at 1.95 V the ff cells are faster at -40 C (17 ps less hold slack), so both are
# the -40 C views.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.5
export HOLD_SLACK_MARGIN = 0.1

# no power-grid analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# CPU time, measured on this block (whole flow to the final report; the first two runs at
# 40 % utilisation and a density of 0.65):
#  - eight threads with timing- and routability-driven global placement: 941 CPU seconds, of
#    which global placement 614 and the two pin-access passes 80 to 85 each (57 to 68 on one);
#  - one thread, neither driven: 583, as detailed routing then needed its stubborn-tiles pass;
#  - one thread, routability-driven only: 254; with a site of padding beside each cell: 203.
# The block has over 300 ns of setup slack at 3 MHz, so timing-driven placement buys nothing.
export NUM_CORES = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
