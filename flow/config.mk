# nyq_seq on sky130hd: the stock OpenROAD flow's settings (flow/run.sh passes NYQ_ROOT)
export DESIGN_NAME     = nyq_seq
export DESIGN_NICKNAME = nyq_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NYQ_ROOT)/rtl/nyq_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NYQ_ROOT)/flow/nyq_seq.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export NYQ_SDC            = $(NYQ_ROOT)/flow/nyq_seq.sdc

# slow and fast corners, repaired together: the delay chains are slowest at ss, 1.60 V and fastest at ff, 1.95 V, cold
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL = $(NYQ_ROOT)/flow/keep.tcl
export POST_CTS_TCL      = $(NYQ_ROOT)/flow/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(NYQ_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(NYQ_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NYQ_ROOT)/flow/padding.tcl

# ports straight onto the kept drivers, as in the Yosys mapping
export DONT_BUFFER_PORTS = 1

# 31 cells: a 50 um square core, wide enough for two met4 straps of the grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

export NUM_CORES = 1

# the tree on clk and sae alone: the clock reaches the delay chains through gates, as data
export CTS_ARGS = -clk_nets {clk sae} -sink_clustering_enable -repair_clock_nets
