# Distortion from the node between an off load finger and its cascode

## 1. Failure

With gm_core first drawn and extracted, THD at code 0 (tran0 bench, 400 mVpp
at 1 kHz) at ff_hot fell from −70.1 dB on the schematic (`make r1` before the
core was drawn) to −58.0 dB in the sign-off run of the first drawing, and to
−57.5 dB (by hand, as below) once the output buses were moved apart, with the
second to fifth harmonics all up and a small kink in the output once a period,
near its peak. The limit of −46 dB was still met, but the row had lost half its
margin. A 0.2 us time step gave the same figure, so it was not numerical.

## 2. Cause

Runs of the same bench at ff_hot on copies of the extracted netlist with groups
of wiring capacitors removed found the source. These were made by hand: the
tran0 deck of a sign-off run, with its cells.spice edited, run by ngspice and
read by `python3 -m eurygain.harmonics` as the sign-off does; they are not a
make target. with only the capacitors on the
nodes between the load fingers and their cascodes removed (348 of 1229, on 18
nodes), THD was −68.9 dB. At code 0 the load fingers of groups 1, 2 and 4 are
switched off but their cascodes stayed on vcp. The node between an off finger
and its cascode has no DC current, so the cascode only conducts when amp rises
near it; on the way down the node keeps its charge. Each of these nodes is a
metal3 line of 5 to 34 fF from the finger in the common-centroid array to the
cascode row, coupled to tails and to vdd, so the charge taken from amp at its
peaks and given back later was enough to bend the output. The schematic carries
only the junctions of these nodes, about 4 fF each.

## 3. Fix

A switched-off group now cuts its cascodes off as well: gain_array has a cascode
line per group (c1, c2, c4), passed from vcp by a transmission gate and pulled
to vdd by a pFET when the group is off, like the load gate lines. The same
extracted netlist with the 14 off cascodes' gates on vdd gave −70.1 dB, and the
redrawn core, extracted, gave −70.2 dB (both by hand as above, 2026-12-24,
with C_A still 13 by 13 um). The sign-off run of this release (`make
signoff`, core extracted, C_A 10.5 by 10.5 um) reads −71.7 dB there, against
−71.6 dB on this release's schematic (`make schematic`). The
switches add nine small devices and three metal3 lines to the array, which grew
from 112.95 to 113.95 um in height.

The G1 slices that are switched off leave the same kind of node between their
mirror and their nFET cascode, but there it is short and inside the slice:
removing the wiring capacitors of all the slices' own nodes did not move THD.
