# Noise analysis on a false operating point

## 1. Failure

The noise bench (signoff sim at tt, schematic) first printed 224,000 uVrms. The operating point that ngspice computes inside .noise did not converge at reltol 1e-4 (gmin and source stepping both failed), so ngspice fell back to a transient operating point that left the channel dead, with a gain of 5e-5 from input to out. A plain op and ac in the same deck converged.

## 2. Fix

The noise deck sets reltol 3e-3, at which the noise analysis converges at all three corners (1e-3 still failed at ff_hot) and the input-referred noise reads 151 uVrms at tt, in line with a block run of one slice. Any bench whose log shows "Transient op" is suspect, and signoff notes such runs.
