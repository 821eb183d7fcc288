* tbuf_off: test bus leakage with the buffer off
* ============================================================================
* tbuf_off.sp
* Test bus current with the bus off
* ============================================================================

.include "../cells/tbuf.spice"

* ---------------------------------------------------------------- supply and selects, bus_sel = 0

* The bias block stops the current into ibuf while buf_en is low, so the
* pin has no source here.
vsupply  vdd        0 {vdd}

vselp    sel_outp   0 0
vselpn   sel_outp_n 0 {vdd}
vseln    sel_outn   0 0
vselnn   sel_outn_n 0 {vdd}
vselv    sel_vcm    0 0
vselvn   sel_vcm_n  0 {vdd}
ven      buf_en     0 0
venn     buf_en_n   0 {vdd}

* ---------------------------------------------------------------- sources through the channel's impedances

voutp    outp_src   0 {vdd - 0.4}
routp    outp_src   outp 600k
voutn    outn_src   0 {vdd - 0.8}
routn    outn_src   outn 600k
vvcm     vcm_src    0 {vdd - 0.6}
rvcm     vcm_src    vcm  10k

* ---------------------------------------------------------------- device and bus

xdut outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd 0 tbuf

vatb     atb        0 0

* ---------------------------------------------------------------- largest bus current, atb from 0 V to vdd

.control
set num_threads=1
op
let top = v(vdd)
dc vatb 0 $&top 10m

let bus_current = abs(i(vatb))
meas dc bus_current_max max bus_current
let atb_leak_pa = 1e12*bus_current_max
echo "atb_leak_pa = $&atb_leak_pa"
.endc

.end
