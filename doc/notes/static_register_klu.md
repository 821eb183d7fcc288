# Static register and KLU in a transient's operating point

## 1. Failure

tran0 at the 1.25 kHz setting, with the register as the static levels of its outputs (benches/ctrl_static.spice ahead of tran0.sp), started from a false operating point at tt: dynamic gmin, true gmin and source stepping all failed, the vdd current read −11.6 uA and amp's common mode sat 740 mV from vcm, so op_check printed op_live = 0 and the run gave −33.8 dB of THD. The same deck at the reset setting failed the same way, while tran0 with the kit-cell register converges by dynamic gmin stepping (scratch runs, 2026-12-25).

## 2. Cause

The gain decode of the static register is three behavioural sources on gain0 and gain1. With KLU, which tran0.sp selects, dynamic gmin stepping failed with those sources in the deck and converged with the same levels as plain voltage sources, or with the three sources under ngspice's Sparse solver. Smooth logistic steps in place of u() did not help alone.

## 3. Fix

The gain decode uses logistic steps 20 mV wide, each of one term, and lp_tran0.sp sets `.option sparse` after tran0.sp, so its operating point is solved by Sparse. The run then gave −68.9 dB at the reset setting, as tran0 with the kit-cell register (−68.8 dB), and −75.5 dB at the 1.25 kHz setting, with op_live = 1. lp_ac and lp_noise converge as they are.
