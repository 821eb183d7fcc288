* ---------------------------------------------------------------- standin_eurygain_supply.spice
* Ideal channel drawing 5 uA from a 1.8 V supply
* ----------------------------------------------------------------------------

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 out atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- supply load
rsupply vdd   vss  360k

* ---------------------------------------------------------------- output at vcm
eout   out    vcm  inp inn 1

* ---------------------------------------------------------------- pins the bench leaves floating
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
