# Test register clock edges at transistor level

## 1. Failure

The synthesised test register was simulated in ngspice with the PDK's sky130_fd_sc_hd cell netlists at tt, 1.8 V and 27 C. sclk ran at 1 MHz with 20 ns edges through 100 Ohm, and one frame of 0xD6 was shifted in. With sclk and csn wired straight to the clock pins, the bit counter changed on falling sclk or missed a rising edge, so the frame was not accepted. Two netlists were run. The first kept the bit position for sdo in four falling-edge flops, and the second, which the RTL now holds, uses rising-edge flops only. The results depended on the time step and the tolerances, as the following table shows.

| Netlist            | Options                 | Largest step | Result                                         |
|--------------------|-------------------------|--------------|------------------------------------------------|
| falling-edge stage | method=gear             | 5 ns, 1 ns   | count changes on falling sclk                  |
| falling-edge stage | method=gear             | 0.2 ns       | count correct over the first two bits          |
| rising edge only   | method=gear             | 10 ns        | count and shift register change on falling sclk |
| rising edge only   | method=gear             | 5 ns, 2 ns   | count correct over the first five bits         |
| rising edge only   | method=gear             | 1 ns         | count jumps from 7 to 15 on the seventh falling edge |
| rising edge only   | method=gear, reltol=1e-4 | 1 ns        | count stays at 1 for two rising edges          |

## 2. Cause

A single toggle flop (dfrtp_1 with a clkinv_1 from Q to D) clocked with the same 20 ns edges toggled correctly at 1 ns and 0.1 ns steps. The same flops in the register fail or pass with the step and the method, so the errors come from the integration stepping over the flop's internal switching while its clock pin ramps slowly. The 20 ns edges are also far outside the PDK's Liberty, which characterises input transitions up to 1.5 ns.

## 3. Fix

The synthesis script now places one clkbuf_4 on sclk and one on csn. Into 60 fF a clkbuf_4 turns the 20 ns ramp into a 10 to 90% edge of 0.50 ns rising and 0.42 ns falling at tt, and 0.58 ns and 0.44 ns at ss, 1.62 V, −40 C. The buffered netlist gave these counts over the first four to eight bits.

| Options                          | Largest step | Result                               |
|----------------------------------|--------------|--------------------------------------|
| method=gear                      | 1 ns         | correct                              |
| method=gear, reltol=1e-4         | 1 ns         | count stays at 1 for two rising edges |
| method=gear, reltol=1e-4, trtol=1 | 1 ns        | correct                              |
| reltol=1e-4                      | 1 ns         | correct                              |
| reltol=1e-3                      | 5 ns         | one rising edge missed               |

A deck that shifts a frame through this netlist must therefore limit the step to 1 ns while sclk runs and keep the default trapezoidal method.
