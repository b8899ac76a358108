# kedgegain_seq through OpenROAD-flow-scripts ($FLOW_HOME), platform sky130hd.
# flow/run.py passes KG_ROOT (the project's root) and runs the stock Makefile with this file as
# DESIGN_CONFIG and its own WORK_HOME, so nothing is written into $FLOW_HOME.
export DESIGN_NAME = kedgegain_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(KG_ROOT)/rtl/kedgegain_seq.sv
export SDC_FILE           = $(KG_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing-driven steps and repair see both ends of the supply and temperature range at once.
# slow: ss, -40 C, 1.60 V, at or below the 1.62 V floor; fast: ff, -40 C, 1.95 V, the nearest
# to the 1.98 V top (the kit has no 1.98 V view). Both are colder than the IP's -10 C. The
# 100 C views of the same supplies, timed once on the routed design, gave 0.1 ns more setup
# slack and 0.02 ns more hold slack: the cold ones bind. Synthesis maps with the tt library.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A handful of cells (about 230 um2 with tap cells). The core is sized by the platform's power
# grid, not by the cells: its met4 and met5 straps (27.1 and 27.2 um pitch, 13.6 um offset, a
# VDD and a VSS strap a pitch) need a core about 29 um on a side at least. The core is 76 sites
# (0.46 um) by 12 rows (2.72 um), 35.0 by 32.6 um, on the site grid; the 5 um ring holds the
# ten pins.
export DIE_AREA  = 0 0 45 45
export CORE_AREA = 5.06 5.44 40.02 38.08
export PLACE_DENSITY    = 0.60

# Hold repair aims 0.1 ns above zero at both corners, so that the routed result keeps a margin.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The flow buffers every port; left free it picks the smallest buffer by area, a delay cell
# (clkdlybuf4s15_1). A plain buffer is the usual port cell and keeps the ports fast.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
