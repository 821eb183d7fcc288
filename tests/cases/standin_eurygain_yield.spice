* ---------------------------------------------------------------- standin_eurygain_yield.spice
* Ideal channel with set gain error and offset per code
* ----------------------------------------------------------------------------

* Parameters from the test wrapper: err_db0 to err_db3 (dB), offset_mv0 to
* offset_mv3 (mV) and broken_code.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 out atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- error and offset of the present code
berr   err    vss  v = v(code) < 0.5 ? {err_db0} : v(code) < 1.5 ? {err_db1} : v(code) < 2.5 ? {err_db2} : {err_db3}
rerr   err    vss  1meg
boff   offset vss  v = v(code) < 0.5 ? {offset_mv0} : v(code) < 1.5 ? {offset_mv1} : v(code) < 2.5 ? {offset_mv2} : {offset_mv3}
roff   offset vss  1meg

* ---------------------------------------------------------------- output
bout   out    vcm  v = 1m*v(offset) + pwr(2, v(code)) * pwr(10, v(err)/20) * v(inp,inn)

* The square root has no real value at broken_code, so the operating point
* fails at that code alone.
bguard guard  vss  v = sqrt(abs(v(code) - {broken_code}) - 0.5)
rguard guard  vss  1meg

* ---------------------------------------------------------------- pins the bench leaves floating
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
