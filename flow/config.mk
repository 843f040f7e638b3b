KONQUAD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KONQUAD_FLOW := $(KONQUAD_ROOT)/flow

export DESIGN_NAME = konquad_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(KONQUAD_ROOT)/rtl/,kq_sync.sv kq_watchdog.sv kq_clock_gate.sv \
    kq_count_window.sv kq_thermometer.sv kq_choice.sv kq_loop_filter.sv kq_handoff.sv kq_sequencer.sv \
    kq_registers.sv konquad_logic.sv)
export SDC_FILE = $(KONQUAD_FLOW)/konquad_logic.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export KONQUAD_SDC = $(SDC_FILE)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(KONQUAD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KONQUAD_FLOW)/fastroute.tcl

# clock tree and timing repair
# The repair after the tree aims above zero, because the extracted result lies about 0.15 ns below its estimate.
# The global-route estimate lies about 0.7 ns below the extracted result, so no repair follows global routing.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree's root nets are routed without the default rule of double spacing. With it, ref_clk and fb_clk leave
# their pins too close to the ring's via stacks, and detailed routing spent four extra passes of 80 CPU-s each on
# the two spacing violations that this left.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -apply_ndr none
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KONQUAD_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.05
export SKIP_INCREMENTAL_REPAIR = 1

# routing and final report
# Detailed routing computes its own pin access, because global routing's antenna repair can add diodes after
# global routing computed it (DRT-0218 on a diode's pin).
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(KONQUAD_FLOW)/final.tcl
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# One, two and four threads give the same result, and one takes the least CPU.
export NUM_CORES = 1
export OR_SEED = 1
