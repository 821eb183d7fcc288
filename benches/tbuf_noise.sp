* tbuf_noise: test buffer input-referred noise density at 1 kHz
* ============================================================================
* tbuf_noise.sp
* Test buffer own noise density at 1 kHz
* ============================================================================

.include "../cells/tbuf.spice"

* ---------------------------------------------------------------- supply, bias and selects

vsupply  vdd        0 {vdd}
.csparam supply = {vdd}

* PTAT buffer bias, pushed into the ibuf pin as the bias block's pFET mirror does
bibuf    vdd        ibuf i = 200n*(temper+273.15)/300.15

* outp selected; the control section moves the selects to outn
vselp    sel_outp   0 {vdd}
vselpn   sel_outp_n 0 0
vseln    sel_outn   0 0
vselnn   sel_outn_n 0 {vdd}
vselv    sel_vcm    0 0
vselvn   sel_vcm_n  0 {vdd}
ven      buf_en     0 {vdd}
venn     buf_en_n   0 0

* ---------------------------------------------------------------- sources through the channel's impedances

* The channel's own noise is the bus_noise bench's, so the source resistors
* are noiseless here and the analysis holds the buffer's noise alone.
voutp    outp_src   0 {vdd - 0.6} ac 1
routp    outp_src   outp 600k noisy=0
coutp    outp       0    4p

voutn    outn_src   0 {vdd - 0.6} ac 1
routn    outn_src   outn 600k noisy=0
coutn    outn       0    4p

vvcm     vcm_src    0 {vdd - 0.6}
rvcm     vcm_src    vcm  10k noisy=0
cvcm     vcm        0    1p

* ---------------------------------------------------------------- device and tester load

xdut outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd 0 tbuf

rload    atb        0 1Meg
cload    atb        0 20p

* The default sparse solver is kept because .noise is wrong with KLU.

.control
set num_threads=1

* ---------------------------------------------------------------- each output in turn
* The operating point is checked at each bus: atb must follow the selected
* output and the mirror must carry current. The noise is referred to the
* selected source, whose gain to atb must be near 1 in the analysis itself.
set dead = 0
set name = outp
foreach bus 1 2
  if $bus = 2
    set name = outn
    alter vselp dc = 0
    alter vselpn dc = $&supply
    alter vseln dc = $&supply
    alter vselnn dc = 0
  end

  op
  let follow_mv = 1000*(v(atb) - v($name))
  let bias_v = v(ibuf)
  echo "tbuf_{$name}_follow_mv = $&follow_mv"
  if abs(follow_mv) > 20 or bias_v < 0.2 or bias_v > supply - 0.3
    echo "error: tbuf_noise: the $name bus is not live, atb $&follow_mv mV from $name, ibuf at $&bias_v V"
  end

  noise v(atb) v{$name} lin 1 1k 1k
  let density_nv = 1e9*inoise_spectrum
  let gain_db = 20*log10(onoise_spectrum/inoise_spectrum)
  echo "tbuf_{$name}_nv = $&density_nv"
  echo "tbuf_{$name}_gain_db = $&gain_db"
  if abs(gain_db) > 0.5
    set dead = 1
  end
end

if $dead > 0
  echo "error: tbuf_noise: a noise analysis is off unity gain by more than 0.5 dB"
end
.endc

.end
