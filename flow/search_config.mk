# tk_search on the stock ORFS flow, sky130hd

SEARCH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEARCH_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tk_search
export DESIGN_NICKNAME = tk_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEARCH_ROOT)/rtl/search.sv $(SEARCH_ROOT)/rtl/lo_count.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEARCH_ROOT)/flow/search.sdc

# slow at the lowest vdig, fast at the highest (specification: vdig 1.6 to 1.95 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEARCH_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEARCH_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 450 cells, 4100 um2 at typical, 37 % of the core once placed and buffered; at 43 % the
# detailed router took five iterations and six minutes, here four.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 10 10 130 130
export PLACE_DENSITY = 0.35

# Trees on ref_clk and the last ripple stage alone, with no insertion delay. A tree balanced against
# the readers of q1 added 7 ns to the count's bits, and a tree on the first ripple stage put 0.54 ns
# of buffers inside its own toggle loop, 0.2 ns over q1's period at the slow corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -clk_nets {ref_clk divide_q3}
