# Second harmonic from G2's moving common mode

## 1. Failure

In the single-ended gain stage G2's srv well is still while its amp well carries the whole output swing, so G2's input common mode moves by half the swing. The slice bench gives s = d ln g_m / dV_CM = −0.34 /V at tt and −0.44 /V at ss_cold. The follower bench (G2 alone, amp at 400 mVpp, srv still) gives −36.2 dB THD at tt, nearly all second harmonic, and tran0 gives −35.6 dB at tt and −34.4 dB at ss_cold against the −46 dB limit (schematic, signoff sim of tran0).

## 2. Fix

None in this form. The fix is the differential gain stage, in which G2's wells move in antiphase around a still common mode. The THD rows stay on the pending list with their figures.
