# ============================================================================
# synth_ctrl.tcl
# Test register synthesis onto sky130_fd_sc_hd
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build   build/logic

# Probe cells carry shapes on every layer and lpflow cells need a second
# supply, so neither may appear in a single-supply netlist.
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# ------------------------------------------------------------------ read
read_liberty -lib $liberty
read_slang rtl/eurygain_ctrl.sv
hierarchy -check -top eurygain_ctrl

# ------------------------------------------------------------------ map
synth -top eurygain_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Clock input buffers
# The benches drive sclk and csn with 20 ns edges, while the kit's Liberty
# characterises inputs up to 1.5 ns. One clkbuf_4 on each sharpens the
# edge to about 0.5 ns before it reaches a clock pin.
iopadmap -bits -inpad sky130_fd_sc_hd__clkbuf_4 X:A eurygain_ctrl/w:sclk eurygain_ctrl/w:csn

# Tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ------------------------------------------------------------------ check
check -assert
stat -liberty $liberty

# ------------------------------------------------------------------ write
write_verilog -noattr $build/eurygain_ctrl.v
splitnets -ports
write_json $build/eurygain_ctrl.json
