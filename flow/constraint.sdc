# kedgegain_seq timing constraints (flow/config.mk). Units: ns, pF (sky130_fd_sc_hd Liberty).
current_design kedgegain_seq

# Tester clock. In use TCK runs in the hundreds of hertz (one period holds the code-step settling
# and the tester's reading window); the block is timed at a 100 ns period, far tighter.
set period 100.0
create_clock -name TCK -period $period [get_ports TCK]

# Inputs (TEST, RST_N, GAIN) come from the tester and the host chip, away from the rising TCK
# edge; outputs (G, TSEL, STROBE) feed the IP's static decoder and input selector. Each side
# is given a fifth of the period, like the stock designs, so GAIN to G (combinational) keeps
# three fifths of it.
set io_delay [expr {0.2 * $period}]
set_input_delay  $io_delay -clock TCK [all_inputs -no_clocks]
set_output_delay $io_delay -clock TCK [all_outputs]

# Every input is driven by an on-chip buffer; every output sees a few gate inputs and their
# wiring in the IP (the decoder's gates, the selector's inverter and switches).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation: late paths 5 % slower, early paths 5 % faster, at each corner.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
