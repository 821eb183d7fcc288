* yield: gain at the four codes and settled output of one mismatch sample

.include "board.spice"

* ---------------------------------------------------------------- input, 1 V differential ac
vinp   sigp   vcmsrc dc 0 ac 0.5
vinn   sign   vcmsrc dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 g0src  0      0
vgain1 g1src  0      0
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

.control
op
let supply = v(vdd)
set high = $&supply
set worst_err = 0
set worst_offset = 0

* Plots change with each analysis, so results are kept in shell variables.
foreach code 0 1 2 3
  if $code = 1 or $code = 3
    alter vgain0 dc = $high
  else
    alter vgain0 dc = 0
  end
  if $code >= 2
    alter vgain1 dc = $high
  else
    alter vgain1 dc = 0
  end
  op
  let offset = 1000*(v(out)-v(vcm))
  set offset_now = $&offset
  ac lin 1 1k 1k
  let err = db(v(out)) - 6.0206*$code
  set err_now = $&err
  echo "gain_err_code$code = $err_now"
  echo "offset_code$code = $offset_now"
  if abs($err_now) > abs($worst_err)
    set worst_err = $err_now
  end
  if abs($offset_now) > abs($worst_offset)
    set worst_offset = $offset_now
  end
end

let gain_err_worst_db = $worst_err
let offset_worst_mv = $worst_offset
let pass = 0
if abs(gain_err_worst_db) <= 0.6 and abs(offset_worst_mv) <= 100
  let pass = 1
end
print gain_err_worst_db offset_worst_mv pass
.endc
.end
