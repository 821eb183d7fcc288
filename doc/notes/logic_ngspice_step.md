# Test register in ngspice, time step and charge tolerance

## 1. Failure

The synthesised test register was simulated in ngspice with the PDK's sky130_fd_sc_hd cell netlists at tt, 1.8 V and 27 C. sclk ran at 1 MHz with 20 ns edges through 100 Ohm, and frames were shifted in after a reset. In every early run the bit counter or the shift register changed on falling sclk, missed a rising edge, or changed when csn rose, so no 8-bit frame was accepted. The Icarus testbench passed on the RTL and on the final netlist with the PDK's Verilog cell models, and the failing flops changed with the time step and the integration method, as the following table shows.

| Netlist                   | Options                  | Largest step | Result                                               |
|---------------------------|--------------------------|--------------|------------------------------------------------------|
| falling-edge sdo stage    | method=gear              | 5 ns, 1 ns   | count changes on falling sclk                        |
| falling-edge sdo stage    | method=gear              | 0.2 ns       | count correct over the first two bits                |
| rising edge only          | method=gear              | 10 ns        | count and shift register change on falling sclk      |
| rising edge only          | method=gear              | 5 ns, 2 ns   | count correct over the first five bits               |
| rising edge only          | method=gear              | 1 ns         | count jumps from 7 to 15 on the seventh falling edge |
| rising edge only, buffered | reltol=1e-4             | 1 ns         | count goes from 7 to 6 on the eighth rising edge     |

A single toggle flop (dfrtp_1 with a clkinv_1 from Q to D) clocked with the same edges toggled correctly at 1 ns and 0.1 ns steps.

## 2. Cause

The errors come from the step control. The PDK's cell netlists give no junction areas, so the internal nodes of a flop hold far less charge than the default chgtol of 1e-14 C, and the truncation-error check does not shorten the step while those nodes switch. To show it, a shorter deck with 10 MHz frames (7 frames, 120 checks of outputs and sdo) was run at tt with reltol=1e-4.

| Options                 | Largest step | Failed checks | CPU time (s) |
|-------------------------|--------------|---------------|--------------|
| default                 | 1 ns         | 54            | 284          |
| default                 | 0.05 ns      | 0             | 2642         |
| cshunt=1e-15            | 1 ns         | 11            | 291          |
| chgtol=1e-16            | 1 ns         | 0             | 593          |
| chgtol=1e-16            | 10 ns        | 51            | 696          |

## 3. Fix

A deck that clocks this netlist must set `.option chgtol=1e-16` and limit the step to 1 ns while sclk or csn moves. Neither setting is enough alone.

The synthesis script also places one clkbuf_4 on sclk and one on csn, because the benches drive them with 20 ns edges while the PDK's Liberty characterises inputs up to 1.5 ns. Into 60 fF a clkbuf_4 turns the 20 ns ramp into a 10 to 90% edge of 0.50 ns rising and 0.42 ns falling at tt, and 0.58 ns and 0.44 ns at ss, 1.62 V and −40 C. The buffers alone did not make the runs pass.

## 4. Runs with the fix

With reltol=1e-4, chgtol=1e-16 and a 1 ns largest step, the 1 MHz deck was run once at each corner. It holds rst_n low for 2 us, then shifts six frames (0xD6, a 7-bit frame, a 9-bit frame, 0x70, 0x39 and 0x00) with the gain pins at 0, and checks every output after each frame and sdo before each rising sclk. The following table gives the results.

| Corner                  | Failed checks (of 104) | Idle supply current (nA) | CPU time (s) |
|-------------------------|------------------------|--------------------------|--------------|
| tt, 1.8 V, 27 C         | 0                      | 1.2                      | 1208         |
| ss, 1.62 V, −40 C       | 0                      | 0.84                     | 1111         |
| ff, 1.98 V, 85 C        | 0                      | 10.7                     | 1112         |

## 5. Charge tolerance with the 12-bit register

The 12-bit frames raised tran18's time points at tt from 13,268 to 17,351, 13,201 of them in the two frames, with chgtol=1e-16. With chgtol=1e-15 and the same 1 ns step over each 20 ns edge, tran18 took 13,112 to 13,625 points at tt, ss_cold, ff_hot and ss_hot_1v62 and tbuf 6,548 to 6,780 at the last three, and every frame was taken: en4 read vdd and fast read below 0.2 uV at 7 ms at every corner, and tbuf's gain delta came out at −0.0077, −0.0089 and −0.0078 dB, the figures of the sign-off run with 1e-16 (scratch runs of 2026-12-25, gm_core extracted). tran18 and tbuf now set 1e-15, and two rows hold tran18's en4 and fast at 7 ms, so a frame that the step control lost would fail the sign-off. codestep, outside CI, keeps 1e-16.
