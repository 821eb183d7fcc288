* ---------------------------------------------------------------- standin_eurygain_testbus.spice
* Ideal channel at code 0 with a scaled test bus
* ----------------------------------------------------------------------------

* Parameter from the test wrapper: atb_ratio, the gain from out to atb.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 out atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- unity gain path and test bus
eout   out    vcm  inp inn 1
batb   atb    vss  v = v(vcm) + {atb_ratio}*v(out,vcm)

* ---------------------------------------------------------------- buffer enable, tied high
rbufen vdd    buf_en 1k
rbufld buf_en vss  1g

* ---------------------------------------------------------------- pins the bench leaves floating
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
