# Register frames lost to the transient's time step

## 1. Failure

The tran18 and tbuf benches run for several milliseconds with a 2 us largest step, and load the test register through sclk, csn and sdi with 20 ns edges. At tt the register took a frame as garbage: the bit counter followed sclk level instead of its rising edge, and both benches ran at code 0 with the buffer off (tran18 read −18.1 dB against 18.06 dB, tbuf read no signal at atb). The same frame run with a 0.2 ns largest step loaded correctly, so ngspice was striding over the flops' internal switching.

## 2. Fix

scripts/pace.py writes a PWL source (build/pace/, made by make pace) whose corners fall every 0.5 ns for 30 ns after each register edge, and the two benches include it. Each corner is a breakpoint, so the step is short only where the flops switch. The first version printed its times with four digits, which merged the points of the second frame at 2 ms, and that frame was lost again until the times were written in ns with 0.1 ns resolution. With pacing, tbuf reads −0.007 dB and tran18 reads −0.13 dB at tt (schematic).

A later study of the netlist alone (doc/notes/logic_ngspice_step.md) found that the kit's cell netlists carry too little charge on the flops' internal nodes for the default chgtol, so both benches also set `.option chgtol=1e-16`. At tt the figures did not move (tran18 −0.127 dB, tbuf −0.007 dB, signoff sim, schematic), and tran18 takes about 7 minutes instead of 4.
