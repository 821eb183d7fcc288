* yield: gain at the four codes and settled outputs of one mismatch sample
* ============================================================================
* yield.sp
* Gain and settled outputs at four codes
* ============================================================================
* The sign-off runs this deck with gm_core as Magic extracts it, each drawn
* finger with its own mismatch draw. The specification asks for the
* schematic, which make r19 runs; the two netlists draw their mismatch on
* different device instances.

.include "board.spice"

* ---------------------------------------------------------------- input, 1 V differential ac
vinp   sigp   vcmsrc dc 0 ac 0.5
vinn   sign   vcmsrc dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- gain pins from vcode, register in reset
vcode  codev  0      0
rcode  codev  0      1meg
bgain0 g0src  0      v = {vdd} * (u(v(codev)-0.5) - u(v(codev)-1.5) + u(v(codev)-2.5))
bgain1 g1src  0      v = {vdd} * u(v(codev)-1.5)
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* keepopinfo leaves the operating point that ac solved, so the check and
* the settled outputs read the state that the gain came from. Each code's
* operating point has needed gmin stepping in the runs read, so noopiter
* skips the 100 plain Newton iterations that fail first.
.option keepopinfo klu noopiter

.control
set num_threads=1
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

set worst_err = 0
set worst_diff = 0
set worst_cm = 0
set valid = 0

* A failed analysis leaves its vectors empty and every later let on them
* keeps its old value, so each result is counted only when its vectors hold
* data, and a sample passes only with all four analyses counted.
foreach code 0 1 2 3
  alter vcode dc = $code

  * ---------------------------------------------------------------- gain at 1 kHz
  destroy all
  set ac_points = 0
  ac lin 1 1k 1k
  let points = length(v(outp))
  set ac_points = $&points
  let err = db(v(outp)-v(outn)) - 6.0206*$code
  set err_now = $&err

  * ---------------------------------------------------------------- settled outputs
  set op_points = 0
  if $ac_points > 0
    setplot previous
    let points = length(v(outp))
    set op_points = $&points
    .include "op_check.inc"
    let diff = 1000*(v(outp)-v(outn))
    let cm = 1000*(v(outp)-v(vcm))
    if abs(v(outn)-v(vcm)) > abs(v(outp)-v(vcm))
      let cm = 1000*(v(outn)-v(vcm))
    end
    set diff_now = $&diff
    set cm_now = $&cm
  end

  if $op_points > 0 and $ac_points > 0
    echo "gain_err_code$code = $err_now"
    echo "offset_diff_code$code = $diff_now"
    echo "offset_cm_code$code = $cm_now"
    let count = $valid + 1
    set valid = $&count
    if abs($err_now) > abs($worst_err)
      set worst_err = $err_now
    end
    if abs($diff_now) > abs($worst_diff)
      set worst_diff = $diff_now
    end
    if abs($cm_now) > abs($worst_cm)
      set worst_cm = $cm_now
    end
  end
end

* ---------------------------------------------------------------- verdict
echo "analysed_codes = $valid"
if $valid = 4
  echo "gain_err_worst_db = $worst_err"
  echo "offset_diff_worst_mv = $worst_diff"
  echo "offset_cm_worst_mv = $worst_cm"
end
set passed = 0
if $valid = 4 and abs($worst_err) <= 0.6 and abs($worst_diff) <= 100 and abs($worst_cm) <= 100
  set passed = 1
end
echo "pass = $passed"
.endc
.end
