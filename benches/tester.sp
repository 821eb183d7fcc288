* tester: production test through the test bus, and the direct verdict of the same sample
* ============================================================================
* tester.sp
* Test-mode transient and direct gain and offsets
* ============================================================================
* python3 -m tester.bench runs this body behind the sign-off header, the
* run-time board, the register frames and its own tone and marker sources
* (tonegate, mark, .param tester_stop). The direct analyses and the test-mode
* transient run in one ngspice session, so both see one mismatch draw.

* ---------------------------------------------------------------- input: tester tone and direct ac
* v(tonegate) is each pin's peak amplitude, zero outside the tone readings.
btonep tonep  vcmsrc v = v(tonegate) * sin(6283.185307179586 * time)
btonen tonen  vcmsrc v = -v(tonegate) * sin(6283.185307179586 * time)
vacp   sigp   tonep  dc 0 ac 0.5
vacn   sign   tonen  dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- gain pins from vcode
* The direct analyses set the code here with the register in reset. The
* transient holds the pins at code 0 and sets each code by the register's
* override.
vcode  codev  0      0
rcode  codev  0      1meg
bgain0 g0src  0      v = {vdd} * (u(v(codev)-0.5) - u(v(codev)-1.5) + u(v(codev)-2.5))
bgain1 g1src  0      v = {vdd} * u(v(codev)-1.5)
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them. KLU solves this deck faster than the default solver.
.option chgtol=1e-16 klu
.tran 10u {tester_stop} 0 1m

.control
set num_threads=1
save v(atb) v(outp) v(outn) v(vcm) v(vcmsrc) v(xdut.fast) v(xdut.short) v(xdut.sel_outp) v(xdut.sel_outn) v(xdut.sel_vcm) v(xdut.en1) v(xdut.en2) v(xdut.en4)

* ---------------------------------------------------------------- direct: op and ac at each code
* A failed analysis leaves its vectors empty, so each code's figures are
* printed only when both of its analyses hold data.
foreach code 0 1 2 3
  alter vcode dc = $code

  destroy all
  set op_points = 0
  op
  let points = length(v(outp))
  set op_points = $&points
  let diff = v(outp)-v(outn)
  let outp_cm = v(outp)-v(vcm)
  let outn_cm = v(outn)-v(vcm)
  set diff_now = $&diff
  set outp_now = $&outp_cm
  set outn_now = $&outn_cm

  destroy all
  set ac_points = 0
  ac lin 1 1k 1k
  let points = length(v(outp))
  set ac_points = $&points
  let gain = db(v(outp)-v(outn))
  set gain_now = $&gain

  if $op_points > 0 and $ac_points > 0
    echo "direct_gain_db_code$code = $gain_now"
    echo "direct_diff_v_code$code = $diff_now"
    echo "direct_outp_v_code$code = $outp_now"
    echo "direct_outn_v_code$code = $outn_now"
  end
end

* ---------------------------------------------------------------- test mode
alter vcode dc = 0
destroy all
run
wrdata tester.dat v(atb) v(outp) v(outn) v(vcmsrc) v(xdut.fast) v(xdut.short) v(xdut.sel_outp) v(xdut.sel_outn) v(xdut.sel_vcm) v(xdut.en1) v(xdut.en2) v(xdut.en4)
.endc
.end
