# Gate switches that did not pass vbp at the slow corner

## 1. Failure

The first gain_array passed vbp to each switched group through a lone pfet_01v8 driven to vss. At ss, 1.62 V, −40 C vbp sits near 0.7 V, below the regular pFET's threshold, so the switch stayed open and the group's gate line floated at vdd. The ac bench (signoff sim, schematic) gave 9.4 dB at code 3 (limit 18.06 ± 0.6 dB) while code 0 was correct.

## 2. Fix

Every gate switch in gain_array and bias (fast-settle and buffer bias) is now a transmission gate with an nfet_01v8_lvt half, which conducts at 0.7 V with the full supply on its gate. The gain_array subcircuit gained a vss port for the enable inverters. The same run at ss_cold then gave −0.29 dB at code 3.
