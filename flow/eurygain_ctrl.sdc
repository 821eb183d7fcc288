# ============================================================================
# eurygain_ctrl.sdc
# Test register clocks, port delays and exceptions
# ============================================================================

current_design eurygain_ctrl

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clocks
# Times count from the rising csn that loads a frame. csn falls no sooner
# than 1 us later to open the next one, sclk rises 0.5 us after that and then
# every 1 us, and sdi and csn move with falling sclk. csn also reaches the
# shift enables and the set of armed through logic, where it is timed as
# data against sclk. A frame of twelve bits holds csn low for 13 us.
create_clock -name sclk -period 1000  -waveform {500 1000} [get_ports sclk]
create_clock -name csn  -period 14000 -waveform {0 1000}   [get_ports csn]

# ---------------------------------------------------------------- drivers and loads
# Each output is loaded with 20 fF, an estimate of the switch gates and
# wiring that it drives.
set static_outputs [get_ports {short sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n
                               buf_en buf_en_n fast en1 en2 en4 lp1 lp2 lp3 trim0 trim1 trim2}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- serial port
# sdi settles within 100 ns of falling sclk, and sdo must settle 100 ns
# ahead of the rising sclk that samples it.
set sclk_budget [at_mean_arrival sclk]
set_input_delay  {*}$sclk_budget -clock_fall -max 100 [get_ports sdi]
set_input_delay  {*}$sclk_budget -clock_fall -min 0   [get_ports sdi]
set_output_delay {*}$sclk_budget -max 100 [get_ports sdo]
set_output_delay {*}$sclk_budget -min 0   [get_ports sdo]

# The decode outputs only have to settle before the next frame is loaded.
set csn_budget [at_mean_arrival csn]
set_output_delay {*}$csn_budget -max 0 $static_outputs
set_output_delay {*}$csn_budget -min 0 $static_outputs

# gain0 and gain1 are board straps. They are timed as if they moved with a
# load, so their decode settles in the same budget as the register's.
set_input_delay {*}$csn_budget 0 [get_ports {gain[0] gain[1]}]

# ---------------------------------------------------------------- exceptions
# rst_n is released at least 1 us before csn falls, so its release never
# meets an sclk or csn edge. It keeps a 500 ns bound to every register and
# no hold check.
set_input_delay {*}$sclk_budget 0 [get_ports rst_n]
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
