* lp_ac: lowpass edge, highpass edge and peaking at one lowpass setting
* ============================================================================
* lp_ac.sp
* Passband of one lowpass setting and trim code
* ============================================================================
* The register does not act during an ac analysis, so it stands here as
* the static levels of its outputs with lp and trim loaded. ngspice keeps
* the first definition of a subcircuit and ignores the kit-cell one that
* board.spice brings, so ctrl_static.spice must come first.

.param lp   = 1
.param trim = 0
.param code = 0
.include "ctrl_static.spice"
.include "board.spice"

* ---------------------------------------------------------------- input, 1 V differential ac
vinp   sigp   vcmsrc dc 0 ac 0.5
vinn   sign   vcmsrc dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins
vgain0 g0src  0      {(code==1 || code==3) ? vdd : 0}
vgain1 g1src  0      {(code>=2) ? vdd : 0}
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* ---------------------------------------------------------------- setting, as numbers for the control section
vlpset   lpv    0    {lp}
rlpset   lpv    0    1meg
vtrimset trimv  0    {trim}
rtrimset trimv  0    1meg
vcode  codev  0      {code}
rcode  codev  0      1meg

.option keepopinfo klu

.control
set num_threads=1
set op_vbp = ( xdut.vbp xdut.xbias.vb3 )
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

ac dec 50 0.5 2meg
setplot previous
.include "op_check.inc"

.include "static_check.inc"
let nominal_hz = 1e4 / 2^static_lp
set nominal = $&nominal_hz
let reference_hz = nominal_hz / 10
set reference = $&reference_hz
let codenow = v(codev)
set code = $&codenow
let setting_lp = static_lp
let setting_trim = static_trim
let setting_code = codenow
print setting_lp setting_trim setting_code
setplot next

* ---------------------------------------------------------------- edges against the gain at a tenth of the nominal edge
let gout = db(v(outp)-v(outn))
let gamp = db(v(xdut.amp)-v(xdut.amp_n))
meas ac gref_db find gout at=$reference
let gain_err_db = gref_db - 6.0206*$code
let gref = gref_db - 3.0103
meas ac fhp_hz when gout=gref rise=1
meas ac flp_hz when gout=gref fall=1
let lp_ratio = flp_hz / $nominal
meas ac gnominal_db find gout at=$nominal
let nominal_drop_db = gref_db - gnominal_db
print gain_err_db lp_ratio nominal_drop_db

meas ac gmax max gout from=1 to=1e6
meas ac amax max gamp from=1 to=1e6
meas ac aref find gamp at=$reference
let peaking_db = gmax - gref_db
if amax - aref gt peaking_db
  let peaking_db = amax - aref
end
print peaking_db
.endc
.end
