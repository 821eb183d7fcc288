* follower: G2 alone with its output well swinging 400 mVpp and srv still

.include "../cells/wlr_ota.spice"
.include "../cells/bias.spice"

* ---------------------------------------------------------------- supply, bias, slice
vsup   vdd    0     {vdd}
bibias ibias  0     i='100n*(temper+273.15)/300.15'
xbias  ibias  0 0 vbp vcn vcp itail3 itail4 ibuf vdd 0 bias
xunit  tail   vbp   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16
rl3    itail3 0     1meg
rl4    itail4 0     1g
rlb    ibuf   0     1meg
vsrv   srv    0     {vdd-0.6}
xg2    srv amp amp tail vcn vcp vdd 0 wlr_ota
xca    amp    0     sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- G1's current, as an ideal source
* 19 nA peak into G2's 95 nS gives about 200 mV peak on amp.
bdrive 0      amp   i='19n*sin(2*3.14159265*1k*time)'
bref   ref    0     v='sin(2*3.14159265*1k*time)'
rref   ref    0     1k

.tran 1u 5m 0 2u
.control
run
wrdata tran.dat v(amp) v(ref)
.endc
.end
