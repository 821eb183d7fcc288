* curves_noise: input-referred noise density at one code, for the datasheet
* ============================================================================
* curves_noise.sp
* Input-referred noise density at one code
* ============================================================================

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input, one source across the pair
vsig   sigp   vcmsrc dc 0 ac 1
rinp   sigp   inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* As in the noise bench: reltol 3e-3 for the repeated operating point, the
* default sparse solver because .noise is wrong with KLU, a nodeset on vbp
* and a gmin factor of 30 that keep the operating point off the dead bias,
* and keepopinfo for the check of the state that the analysis used.
.option reltol=3e-3
.option keepopinfo gminfactor=30
.nodeset v(xdut.vbp) = {vdd-1}

.control
set num_threads=1
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

noise v(outp,outn) vsig dec 20 10 100k
setplot previous
setplot previous
.include "op_check.inc"
setplot next
let density_nv = 1e9*inoise_spectrum
wrdata density.dat density_nv

* At 20 points a decade from 10 Hz, point 40 is 1 kHz.
let f_check = frequency[40]
let density_1k_nv = density_nv[40]
if abs(f_check - 1e3) > 1
  echo "curves_noise: point 40 is not 1 kHz"
  quit 1
end
print density_1k_nv
.endc
.end
