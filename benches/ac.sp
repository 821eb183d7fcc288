* ac: gain, passband edges, peaking and offsets of the channel at one code
* ============================================================================
* ac.sp
* Gain, band edges, peaking and offsets at one code
* ============================================================================

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input, 1 V differential ac
vinp   sigp   vcmsrc dc 0 ac 0.5
vinn   sign   vcmsrc dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 g0src  0      {(code==1 || code==3) ? vdd : 0}
vgain1 g1src  0      {(code>=2) ? vdd : 0}
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0
vcode  codev  0      {code}
rcode  codev  0      1meg

* keepopinfo leaves the operating point that ac solved, so the check and
* the offsets read the state that the gain came from.
.option keepopinfo klu

.control
set num_threads=1
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

ac dec 50 0.5 2meg
setplot previous
.include "op_check.inc"
let codenow = v(codev)
let offset_diff_mv = 1000*(v(outp)-v(outn))
let offset_cm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
print offset_diff_mv offset_cm_mv
set code = $&codenow
setplot next
let gout = db(v(outp)-v(outn))
let gamp = db(v(xdut.amp)-v(xdut.amp_n))
meas ac g1k find gout at=1e3
meas ac a1k find gamp at=1e3
let gain_err_db = g1k - 6.0206*$code
print gain_err_db

* ---------------------------------------------------------------- edges against the 1 kHz gain
let gref = g1k - 3.0103
let aref = a1k - 3.0103
meas ac fhp_hz when gout=gref rise=1
meas ac flp_hz when gout=gref fall=1
meas ac flp_amp_hz when gamp=aref fall=1

* ---------------------------------------------------------------- peaking at either node
meas ac gmax max gout from=1 to=1e6
meas ac amax max gamp from=1 to=1e6
let peaking_db = gmax - g1k
if amax - a1k > peaking_db
  let peaking_db = amax - a1k
end
print peaking_db
.endc
.end
