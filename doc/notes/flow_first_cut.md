# OpenROAD flow of the test register, first cut

## 1. Fast view

The first cut of flow/config.mk took sky130_fd_sc_hd__ff_100C_1v95 as the fast view, because its inverter delays in the first row of the Liberty tables are lower than those of ff_n40C_1v95. The final database of that run (`python3 flow/run.py`, routed, OpenRCX parasitics) was then timed by flow/timing.tcl with each of the kit's views at the two supply ends loaded alone, with the 5% derate. The following table gives the results.

| View          | Worst setup slack (ns) | Worst hold slack (ns) |
|---------------|------------------------|-----------------------|
| ss_n40C_1v60  | 396.09                 | 0.980                 |
| ss_100C_1v60  | 396.43                 | 0.971                 |
| ff_n40C_1v95  | 398.94                 | 0.302                 |
| ff_100C_1v95  | 398.90                 | 0.324                 |

On the register's own paths the ff view at −40 C is the faster one, and its hold slack is 22 ps lower. The worst hold paths run from a flop through one mux2 back to a flop, and the rising clock-to-Q of dfrtp_1 and the rising delay of mux2_2 are lower at −40 C (0.180 against 0.192 ns and 0.073 against 0.079 ns at the smallest slew and load), while the inverter's delays are lower at 100 C.

Fix: the fast view is ff_n40C_1v95. Both views are now at −40 C, where the ss view is the slower one too.

## 2. make lvs

The stock `make lvs` of the sky130hd platform fails on every design. It concatenates the final CDL with the platform's sky130hd.cdl, and KLayout's LVS deck stops while reading it ("Can't find a value for a R, C or L device"), at the two resistors of conb_1, which carry the word short in place of a value. flow/run.py therefore ends at the stock finish target and leaves lvs out. The platform's KLayout DRC (`make drc` in the same run folder) reports 0 errors on the final GDS.

## 3. csn as data

csn clocks the control register and also drives the shift enables, the count logic and the set of armed. The clock tree builder treats those data loads as sinks of their own (CTS-0011 "for macros has 14 sinks", CTS-0041 for each single-load net behind them) and buffers them like a clock. Timing is not harmed, because OpenSTA times these loads as data launched by csn against sclk, with 500 ns windows. The clock buffers take 537 um² of the 1,783 um² of placed cells (`make flow`).
