* ---------------------------------------------------------------- standin_eurygain_band.spice
* Ideal channel with set gain and band edges
* ----------------------------------------------------------------------------

* Parameters from the test wrapper: gain_k, f_high, f_low (Hz).

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 out atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- gain, 2^code times gain_k
bgain  gained vss  v = pwr(2, v(code,vss)) * {gain_k} * v(inp,inn)

* ---------------------------------------------------------------- first-order highpass
chigh  gained high 1
rhigh  high   vss  {1/(6.283185307179586*f_high)}
ehigh  bufhi  vss  high vss 1

* ---------------------------------------------------------------- first-order lowpass
rlow   bufhi  low  {1/(6.283185307179586*f_low)}
clow   low    vss  1

* ---------------------------------------------------------------- outputs
eout   out    vcm  low vss 1
eamp   amp    vss  low vss 1

* ---------------------------------------------------------------- pins the bench leaves floating
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
