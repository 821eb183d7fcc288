* bus_noise: output noise density of outp and outn at 1 kHz, one code
* ============================================================================
* bus_noise.sp
* Output noise density at 1 kHz, one code
* ============================================================================

.include "board.spice"
.param code = 3
.csparam code = {code}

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

* As in the noise bench: reltol 3e-3 for the operating point that .noise
* repeats, the default sparse solver because .noise is wrong with KLU, and a
* nodeset on vbp and a gmin factor of 30 that keep the operating point off
* the dead bias.
.option reltol=3e-3 gminfactor=30
.nodeset v(xdut.vbp) = {vdd-1}

.control
set num_threads=1

* ---------------------------------------------------------------- live operating point
* A failed operating point falls back to a transient one on a dead bias, so
* the bias and amp's common mode are checked before any density is read.
op
let vbp_below_vdd_v = v(vdd) - v(xdut.vbp)
let amp_cm_mv = 1000*((v(xdut.amp) + v(xdut.amp_n))/2 - v(vcm))
echo "vbp_below_vdd_v = $&vbp_below_vdd_v"
echo "amp_cm_mv = $&amp_cm_mv"
if vbp_below_vdd_v < 0.3
  echo "error: bus_noise: vdd - vbp is $&vbp_below_vdd_v V, the bias is dead"
end
if abs(amp_cm_mv) > 100
  echo "error: bus_noise: amp's common mode is $&amp_cm_mv mV from vcm"
end

* ---------------------------------------------------------------- densities at 1 kHz
* Each .noise repeats the operating point, so each also checks its own gain
* from vsig: 2^code across the pair and half of it on each output. A dead
* bias reads orders of magnitude low. The spectra are in V/sqrt(Hz), and
* each analysis leaves one point in a plot of its own.
set dead = 0

noise v(outp) vsig lin 1 1k 1k
let density_nv = 1e9*onoise_spectrum
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum/2^(code-1))
echo "outp_nv = $&density_nv"
echo "outp_gain_less_nominal_db = $&gain_db"
if abs(gain_db) > 1
  set dead = 1
end

noise v(outn) vsig lin 1 1k 1k
let density_nv = 1e9*onoise_spectrum
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum/2^(code-1))
echo "outn_nv = $&density_nv"
echo "outn_gain_less_nominal_db = $&gain_db"
if abs(gain_db) > 1
  set dead = 1
end

noise v(outp,outn) vsig lin 1 1k 1k
let density_nv = 1e9*onoise_spectrum
let input_nv = 1e9*inoise_spectrum
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum/2^code)
echo "diff_nv = $&density_nv"
echo "input_nv = $&input_nv"
echo "diff_gain_less_nominal_db = $&gain_db"
if abs(gain_db) > 1
  set dead = 1
end

if $dead > 0
  echo "error: bus_noise: a noise analysis is off its gain by more than 1 dB, a dead bias"
end
.endc
.end
