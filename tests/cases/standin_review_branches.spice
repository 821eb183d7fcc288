* ============================================================================
* standin_review_branches.spice
* Ideal channel with a known current in every supply branch
* ============================================================================

* Each named device is a level 1 pFET from vdd to vss whose gate sits where
* it carries exactly its level. rrest draws 0.5 uA beside them.

.model standin_pmos pmos level=1 vto=-0.5 kp=100u lambda=0

.subckt standin_branch vdd vss level=70n
bgate  gate   vdd  v = -(0.5 + sqrt({level}/50u))
msky130_fd_pr__pfet_01v8 vss gate vdd vdd standin_pmos w=1u l=1u
.ends standin_branch

.subckt standin_branch_lvt vdd vss level=70n
bgate  gate   vdd  v = -(0.5 + sqrt({level}/50u))
msky130_fd_pr__pfet_01v8_lvt vss gate vdd vdd standin_pmos w=1u l=1u
.ends standin_branch_lvt

* ---------------------------------------------------------------- gain stage
.subckt standin_array vdd vss
xu1a   vdd vss standin_branch     level=70n
xu1b   vdd vss standin_branch     level=70n
xu1c   vdd vss standin_branch     level=70n
xu2a   vdd vss standin_branch     level=70n
xu2b   vdd vss standin_branch     level=70n
xu2c   vdd vss standin_branch     level=70n
xu3a   vdd vss standin_branch     level=70n
xu3b   vdd vss standin_branch     level=70n
xu3c   vdd vss standin_branch     level=70n
xu4a   vdd vss standin_branch     level=70n
xu4b   vdd vss standin_branch     level=70n
xu4c   vdd vss standin_branch     level=70n
xu5a   vdd vss standin_branch     level=70n
xu5b   vdd vss standin_branch     level=70n
xu5c   vdd vss standin_branch     level=70n
xu6a   vdd vss standin_branch     level=70n
xu6b   vdd vss standin_branch     level=70n
xu6c   vdd vss standin_branch     level=70n
xu7a   vdd vss standin_branch     level=70n
xu7b   vdd vss standin_branch     level=70n
xu7c   vdd vss standin_branch     level=70n
xu8a   vdd vss standin_branch     level=70n
xu8b   vdd vss standin_branch     level=70n
xu8c   vdd vss standin_branch     level=70n
xu9a   vdd vss standin_branch     level=71n
xu9b   vdd vss standin_branch     level=71n
xu9c   vdd vss standin_branch     level=71n
xl1p   vdd vss standin_branch     level=68n
xl1n   vdd vss standin_branch     level=68n
xl2p   vdd vss standin_branch     level=68n
xl2n   vdd vss standin_branch     level=68n
xl3p   vdd vss standin_branch     level=68n
xl3n   vdd vss standin_branch     level=68n
xl4p   vdd vss standin_branch     level=68n
xl4n   vdd vss standin_branch     level=68n
xl5p   vdd vss standin_branch     level=68n
xl5n   vdd vss standin_branch     level=68n
xl6p   vdd vss standin_branch     level=68n
xl6n   vdd vss standin_branch     level=68n
xl7p   vdd vss standin_branch     level=68n
xl7n   vdd vss standin_branch     level=68n
xl8p   vdd vss standin_branch     level=68n
xl8n   vdd vss standin_branch     level=68n
xl9p   vdd vss standin_branch     level=69n
xl9n   vdd vss standin_branch     level=69n
.ends standin_array

.subckt standin_core vdd vss
xarr   vdd vss standin_array
.ends standin_core

.subckt standin_cm vdd vss
xt1    vdd vss standin_branch     level=72n
xt2    vdd vss standin_branch     level=72n
xt3    vdd vss standin_branch     level=72n
xt4    vdd vss standin_branch     level=72n
xsp3   vdd vss standin_branch     level=23n
xsn3   vdd vss standin_branch     level=24n
xsp0   vdd vss standin_branch     level=70n
xsn0   vdd vss standin_branch     level=71n
.ends standin_cm

.subckt standin_follower_p vdd vss
xpd    vdd vss standin_branch     level=130n
xpo    vdd vss standin_branch     level=131n
.ends standin_follower_p

.subckt standin_follower_n vdd vss
xpd    vdd vss standin_branch     level=135n
xpo    vdd vss standin_branch     level=136n
.ends standin_follower_n

.subckt standin_stage vdd vss
xcore  vdd vss standin_core
xcm    vdd vss standin_cm
xg3p   vdd vss standin_follower_p
xg3n   vdd vss standin_follower_n
.ends standin_stage

* ---------------------------------------------------------------- bias and servo
.subckt standin_bias vdd vss
xt3pa  vdd vss standin_branch     level=210n
xt3pb  vdd vss standin_branch     level=209n
xt3pc  vdd vss standin_branch     level=71n
xt3pd  vdd vss standin_branch     level=70n
xt3pe  vdd vss standin_branch     level=72n
xt3na  vdd vss standin_branch     level=205n
xt3nb  vdd vss standin_branch     level=204n
xt3nc  vdd vss standin_branch     level=69n
xt3nd  vdd vss standin_branch     level=68n
xt3ne  vdd vss standin_branch     level=67n
xd0    vdd vss standin_branch     level=65n
xd1a   vdd vss standin_branch     level=0.2n
xd1b   vdd vss standin_branch     level=0.3n
xd2a   vdd vss standin_branch     level=0.4n
xd2b   vdd vss standin_branch     level=0.5n
xd2c   vdd vss standin_branch     level=0.6n
xd3a   vdd vss standin_branch     level=0.7n
xd3b   vdd vss standin_branch     level=0.8n
xd3c   vdd vss standin_branch     level=0.9n
xd3d   vdd vss standin_branch     level=1.1n
xd3e   vdd vss standin_branch     level=1.2n
xd3f   vdd vss standin_branch     level=1.3n
xd3g   vdd vss standin_branch     level=1.4n
xt5    vdd vss standin_branch     level=66n
xl5pc  vdd vss standin_branch     level=25n
xl5nc  vdd vss standin_branch     level=26n
xt4    vdd vss standin_branch     level=1n
xt4f   vdd vss standin_branch     level=0.5n
xref   vdd vss standin_branch     level=100n
xcsc   vdd vss standin_branch     level=75n
xcpd   vdd vss standin_branch_lvt level=73n
xdsrc  vdd vss standin_branch     level=101n
xdp10  vdd vss standin_branch     level=12n
.ends standin_bias

.subckt standin_servo vdd vss
xpd    vdd vss standin_branch     level=0.4n
xpo    vdd vss standin_branch     level=0.3n
.ends standin_servo

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- branches
xstage vdd vss standin_stage
xbias  vdd vss standin_bias
xg4    vdd vss standin_servo
rrest  vdd vss 3.6meg

* ---------------------------------------------------------------- outputs at vcm
boutp  outp   vss  v = v(vcm)
boutn  outn   vss  v = v(vcm)

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
