# G5 loads and the common mode at the rail

## 1. Failure

The first top level gave amp and amp_n a common mode of 1.53 V against vcm = 1.2 V at tt. G5's load fingers were pfet_01v8 2/20, a third of a finger's width, and carried 38.5 nA where a third of the 71 nA finger was meant, because narrow devices carry more current a micrometre. The 16 nA excess on each node was more than cm_sense's first trim could take (operating point of the whole channel at tt, schematic, scratch deck).

## 2. Fix

Every fraction of a finger is now whole fingers in series (G5's loads, cm_sense's fixed sources, the vcn branch), so the ratios hold by count. cm_sense's trim has the gain to take the remaining few percent (cm_loop_stability.md).
