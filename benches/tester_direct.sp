* tester_direct: direct gain and offsets of the tester's sample, register in reset
* ============================================================================
* tester_direct.sp
* Direct verdict figures at the four codes
* ============================================================================
* python3 -m tester.bench runs this body behind the sign-off header and the
* run-time board with the kit-cell register, before the test-mode transient
* of the same sample. The register is the last instance of the channel, so
* both runs draw the same mismatch for every analog device.

* ---------------------------------------------------------------- register fields, reset values
.param lp   = 0
.param trim = 0

* ---------------------------------------------------------------- input, 1 V differential ac
vacp   sigp   vcmsrc dc 0 ac 0.5
vacn   sign   vcmsrc dc 0 ac -0.5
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

* The ac analysis keeps its own operating point (keepopinfo), so the
* offsets and the liveness check read the very state that the gain came from.
* Each operating point here has needed gmin stepping in the runs read, so
* noopiter skips the plain Newton iterations that fail first.
.option keepopinfo klu noopiter

.control
set num_threads=1

* A failed analysis leaves its vectors empty, so each code's figures are
* printed only when its analysis holds data.
foreach code 0 1 2 3
  alter vcode dc = $code
  destroy all
  set ac_points = 0
  ac lin 1 1k 1k
  let points = length(v(outp))
  set ac_points = $&points
  if $ac_points > 0
    let gain = db(v(outp)-v(outn))
    set gain_now = $&gain

    setplot previous
    let diff = v(outp)-v(outn)
    let outp_cm = v(outp)-v(vcm)
    let outn_cm = v(outn)-v(vcm)
    let vbp_headroom = v(vdd)-v(xdut.vbp)
    let amp_cm = (v(xdut.amp)+v(xdut.amp_n))/2-v(vcm)
    let idd_ua = -1e6*i(vsup)
    echo "direct_gain_db_code$code = $gain_now"
    echo "direct_diff_v_code$code = $&diff"
    echo "direct_outp_v_code$code = $&outp_cm"
    echo "direct_outn_v_code$code = $&outn_cm"
    echo "direct_vbp_headroom_v_code$code = $&vbp_headroom"
    echo "direct_amp_cm_v_code$code = $&amp_cm"
    echo "direct_idd_ua_code$code = $&idd_ua"
  end
end

* ---------------------------------------------------------------- lowpass edge at code 0, trim at reset
* Against the 1 kHz gain, as the tester reads it.
alter vcode dc = 0
destroy all
ac dec 200 1k 40k
let edge_gain = db(v(outp)-v(outn))
meas ac edge_ref find edge_gain at=1e3
meas ac edge_high find edge_gain at=1e4
let edge_level = edge_ref - 3.0103
meas ac edge_hz when edge_gain=edge_level fall=1
let edge_ratio = 10^((edge_high - edge_ref)/20)
echo "direct_edge_hz = $&edge_hz"
echo "direct_edge_ratio = $&edge_ratio"
.endc
.end
