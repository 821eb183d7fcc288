# Common-mode offset turned into gain error

## 1. Failure

The yield bench at ss_cold gave gain errors of −0.66 to +0.41 dB at code 0 over the first 12 samples, nearly equal at every code of a sample. G2's g_m follows its well common mode, which cm_sense holds, while G1's wells sit at vcm. With cm_sense's error amplifier built as a copy of the sense arms against a reference finger, two mirrors set its offset, which was 14.5 mV sigma about a mean of −13.6 mV (cmfb, 20 samples, ss_cold, code 0). Moving cm_sense's reference by ±30 mV moved the gain at code 0 by −0.21 and +0.20 dB (scratch deck of the channel without the register, ss_cold).

## 2. Fix

The reference arms' drains meet a mirror of the sense diode at cmi, so one mirror sets the offset and both arm pairs give gain. The cmfb bench reads an offset of 3.2 mV with 7.3 mV sigma over 20 samples at ss_cold, code 0 (signoff sim, schematic). The yield bench's figures are in the design review table.
