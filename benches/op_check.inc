* ============================================================================
* op_check.inc
* Prints whether a run's operating point is live
* ============================================================================
* Included in a control section while the current plot holds an operating
* point: the plot of op or dc, or the one that .option keepopinfo writes
* ahead of each ac and noise analysis. Those two analyses solve their own
* operating point, which can fall back to a transient one and land on a dead
* bias, so each is checked on its own plot. The deck sets op_vbp (its bias
* lines), op_idd_min_ua and op_idd_max_ua (vdd current through vsup) and,
* where the gain stage is in the deck, op_amp, op_amp_n and op_vcm. A
* transient deck sets op_first, and its first time point, the operating
* point it started from, is checked alone.
*
* Each check prints op_live = 1 or 0, which a row of the sign-off holds at
* 1, with a line that names what failed. The run goes on and prints its
* figures, so a circuit fault that leaves the bias off fails its own rows
* too, and a false operating point of the simulator fails op_live beside them.

* ---------------------------------------------------------------- bias lines below vdd
* Each figure starts at a failing value, because a let that fails keeps the
* old one.
set op_live = 1
foreach op_line $op_vbp
  let op_headroom = -1
  if $?op_first
    let op_trace = v(vdd) - v($op_line)
    let op_headroom = op_trace[0]
  else
    let op_headroom = vecmin(v(vdd) - v($op_line))
  end
  if op_headroom < 0.3
    echo "op_check: not live: vdd - $op_line is $&op_headroom V, at least 0.3 V expected"
    set op_live = 0
  end
end

* ---------------------------------------------------------------- supply current
let op_idd_low = -1
let op_idd_high = 1e12
if $?op_first
  let op_trace = -1e6*i(vsup)
  let op_idd_low = op_trace[0]
  let op_idd_high = op_idd_low
else
  let op_idd_low = -1e6*vecmax(i(vsup))
  let op_idd_high = -1e6*vecmin(i(vsup))
end
if op_idd_low < $op_idd_min_ua or op_idd_high > $op_idd_max_ua
  echo "op_check: not live: vdd current $&op_idd_low to $&op_idd_high uA, $op_idd_min_ua to $op_idd_max_ua uA expected"
  set op_live = 0
end

* ---------------------------------------------------------------- amp's common mode at vcm
let op_amp_cm_mv = 0
if $?op_amp
  let op_amp_cm_mv = 1e6
  if $?op_first
    let op_trace = 1e3*abs((v($op_amp) + v($op_amp_n))/2 - v($op_vcm))
    let op_amp_cm_mv = op_trace[0]
  else
    let op_amp_cm_mv = 1e3*vecmax(abs((v($op_amp) + v($op_amp_n))/2 - v($op_vcm)))
  end
  if op_amp_cm_mv > 100
    echo "op_check: not live: amp's common mode is $&op_amp_cm_mv mV from vcm, at most 100 mV expected"
    set op_live = 0
  end
end

echo "op_check: $curplot, vdd - vbp $&op_headroom V, vdd current $&op_idd_low uA, amp common mode $&op_amp_cm_mv mV from vcm"
echo "op_live = $op_live"
