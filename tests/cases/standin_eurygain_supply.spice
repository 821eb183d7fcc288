* ============================================================================
* standin_eurygain_supply.spice
* Ideal channel drawing 5 uA from a 1.8 V supply
* ============================================================================

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- supply load
rsupply vdd   vss  360k

* ---------------------------------------------------------------- outputs at vcm
boutp  outp   vss  v = v(vcm) + 0.5*v(inp,inn)
boutn  outn   vss  v = v(vcm) - 0.5*v(inp,inn)

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
