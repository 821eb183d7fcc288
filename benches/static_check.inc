* ============================================================================
* static_check.inc
* Checks the static register's levels against lp and trim
* ============================================================================
* Included in a control section while the current plot holds an operating
* point, in a deck that includes ctrl_static.spice ahead of board.spice and
* holds lp and trim as sources vlpset and vtrimset. ngspice keeps the first
* definition of a subcircuit, so a deck that included them the other way
* round would run the kit-cell register in reset and fail here.

let static_lp = v(lpv)
let static_trim = v(trimv)
let static_lp_read = (v(xdut.lp1) + v(xdut.lp2) + v(xdut.lp3)) / v(vdd)
let static_trim_bits = (4*v(xdut.trim2) + 2*v(xdut.trim1) + v(xdut.trim0)) / v(vdd)
let static_trim_read = static_trim_bits - 8*(static_trim_bits gt 3.5)
if abs(static_lp_read - static_lp) gt 0.01 or abs(static_trim_read - static_trim) gt 0.01
  echo "error: the register reads lp $&static_lp_read and trim $&static_trim_read, the deck loads $&static_lp and $&static_trim"
end
