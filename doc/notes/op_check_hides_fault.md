# Operating-point check hid a planted fault

## 1. Failure

In the first clean-clone run with the operating-point checks in place, the planted fault bump_one_stack (the bump pair at w = 1) was no longer caught: "no item of spec:gain went from pass to fail (error gain: 16 of 16 runs gave no value ... operating point is not live: amp's common mode is 536.874 mV from vcm)" (.ci/run, 2026-12-25). The same fault failed the gain row at −23.4 dB before the check.

## 2. Cause

benches/op_check.inc printed a line beginning "error:" and quit, and signoff voids a run with such a line. A real circuit fault that drives amp off vcm looks to the check like a false operating point, so its run gave no figure and the fault read as a crash, which is no catch. vbp and the vdd current were live in that run (1.09 V below vdd, 2.75 uA).

## 3. Fix

The check prints op_live = 1 or 0 and a line naming what failed, and the run goes on and prints its figures. A row of the project's own in signoff/eurygain.toml holds op_live at 1 for each bench that checks (ac_live, noise_live, yield_live, cmfb_live, tbuf_stb_live, tran0_live, tran18_live, tbuf_live, idd_live), so a false operating point still fails the sign-off, by name, and a circuit fault fails its own rows as well. The model bench fails a block run whose op_live is not 1. In the next clean-clone run all three faults were caught and every op_live row read 1.
