# ---------------------------------------------------------------------------
# gumbal_cal.sdc    Constraints of the calibration logic
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set output_max   4.0
set manual_max   10.0
set async_max    3.0
set reset_max    5.0

set async_inputs {CAL MANUAL EN DEC}
set outputs      {CODE[*] HALF DET_EN ZERO SELP SELN SAMPP SAMPN STROBE DONE FAIL}

# ---------------------------------------------------------------------------
# Clock and environment
# ---------------------------------------------------------------------------
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [get_ports $outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# Every input is given the clock, and the exceptions below then set what is
# timed on each.
set_input_delay 0.0 -clock CLK [get_ports [list RST_N TRIM[*] {*}$async_inputs]]

# CAL, MANUAL, EN and DEC are asynchronous to CLK and each lands on the first
# stage of a two-flop synchroniser, so only the wire to that stage is bounded.
set_max_delay $async_max -ignore_clock_latency \
    -from [get_ports $async_inputs] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports $async_inputs]

# RST_N is asserted and released asynchronously. Every register leaves reset
# holding the value that the idle state keeps, and a start needs CAL to cross
# its synchroniser first, so registers released a clock apart still agree.
# Recovery is bounded only to keep the reset net short.
set_max_delay $reset_max -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# TRIM and MANUAL reach CODE and HALF through the manual mux, with no clock.
# The output delay below is counted inside this bound.
set_max_delay $manual_max -from [get_ports {TRIM[*] MANUAL}] \
    -to [get_ports {CODE[*] HALF}]
set_false_path -hold -from [get_ports {TRIM[*]}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# The outputs drive analog switches (trim, selector, sampling and strobe),
# which the sequencer holds for whole clock periods. A fifth of the period
# is left for the wiring to them.
set outside [at_mean_arrival CLK]
set_output_delay {*}$outside -max $output_max [get_ports $outputs]
set_output_delay {*}$outside -min 0.0 [get_ports $outputs]
