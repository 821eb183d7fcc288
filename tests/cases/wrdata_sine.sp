harmonics test case, a sine with a known second harmonic
* ---------------------------------------------------------------- wrdata_sine.sp
* Known distortion written in both wrdata forms

* Source and nonlinearity
vinp inp 0 sin(0 0.2 1k)
vinn inn 0 0.1
bout out 0 v = 0.9 + 2*(v(inp) - v(inn) + 0.1) + 0.2*(v(inp) - v(inn) + 0.1)^2
rout out 0 1k

.options reltol=1e-6 vntol=1e-9
.tran 5u 1.25m 0 5u

* Run from tests/cases, so the files land beside the deck
.control
run
wrdata wrdata_sine_4col.dat v(out) v(inp)-v(inn)
set wr_singlescale
set wr_vecnames
wrdata wrdata_sine_3col.dat v(out) v(inp)-v(inn)
.endc
.end
