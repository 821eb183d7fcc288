# Lowpass edge outside its window at corner crossings

## 1. Failure

At the locked corners the lowpass edge lies at 10.8 kHz (tt), 11.4 kHz (ss_cold) and 8.9 kHz (ff_hot), inside the row's 8 to 12.5 kHz. The corner crossings (`make crossings`, ac at codes 0 and 3, schematic) spread it from 7.11 kHz (ff, 1.98 V, 85 C, res and cap high) to 14.43 kHz (ss, 1.62 V, −40 C, res and cap low): 10 of 24 figures fall outside, at five crossings: ss, 1.62 V, −40 C with cap low (14.4 and 14.0 kHz), ff, 1.62 V, −40 C with cap low (13.7 kHz), and ff, 1.98 V, 85 C with cap high (7.1 and 7.3 kHz).

## 2. Cause

The edge is G3's g_m over C_F and the pin load. Pairs of crossings that differ in one setting give each factor:

| Setting | Pair of crossings | Ratio of f_LP |
|---|---|---|
| MIM cap low against high | ss, 1.62 V, −40 C, res low | 1.23 |
| res low against high | ss, 1.62 V, −40 C, cap low | 1.03 |
| 1.62 V against 1.98 V | ss, −40 C, res and cap high; ff, −40 C, res and cap low; ff, 85 C, res and cap low | 1.25, 1.24, 1.15 |
| −40 C against 85 C | ff, 1.98 V, res and cap low; ss, 1.62 V, res and cap high | 1.24, 1.07 |
| ss against ff | 1.62 V, −40 C, res and cap low | 1.05 |

The supply term is the well-input device's: W's well sits at vdd − 0.6 V while its gate sits at GM's gate voltage, so a higher supply widens the well-to-channel depletion, raises κ and V_L, and lowers g_m at a fixed tail current: the slice's g_m falls by 12 to 18 % from 1.62 to 1.98 V in the crossings' slice runs. The temperature term (1.24 at ff, 1.98 V) is not the slice's: in the crossings' slice runs its g_m at ff, 1.98 V moves by less than 1 % between −40 and 85 C, so that term lies in G3's follower (its own tail fingers, pFET mirror and output well) or in G2's pole on C_A, and it has not been analysed further. The MIM spread comes on top of both. Supply, temperature and cap together span a ratio of about 2.0, and the window allows 1.56, so no choice of C_F or G3 current puts every crossing inside; the locked corners fit because they pair cap high with slow, cold and low supply, and cap low with fast, hot and high supply, where the cap partly cancels the rest.

## 3. Disposition

C_F (about 2.5 pF) and G3's five tail fingers centre the edge between ss_cold and ff_hot with 9 to 11 % to each bound. Closing the crossings would take a G3 bias that tracks the supply and temperature terms (for instance a tail current drawn through a replica slice held at a constant g_m) and still leaves the MIM spread of about ±11 %, or a trimmed C_F. Neither is built; the case stands in signoff/pending as crossing_lp_edge with these figures.

Later finding: the model bench showed that at ff_hot the off gate switches
and pull-ups of gain_array and the bias cell's buffer switch leak about 29 nA
into vbp, which lowers G3's tail by a factor of 1.24 (bias_line_leakage.md).
That is the size of the unexplained factor from −40 to 85 C at ff, 1.98 V
above; it has not been checked at the crossings.

## 4. Fix

G3's tails now sit on their own bias line, vb3, with a lowpass setting and a 3-bit trim of 4 to 11 units around 8 (cells/bias.spice), and the production test picks the code at 1.8 V, 27 C from the 10 kHz over 1 kHz gain. `make crossings_trim` (2026-12-25, gm_core extracted) trims each process and MIM setting of the crossings that way from an ac reading at the outputs and reads the edge at each crossing's supply and temperature: 9.02 to 11.62 kHz at the 10 kHz setting, codes 0 and 3, and every lower setting inside its own window with its own code (lower_setting_trim.md). The row crossing_lp_edge has left signoff/pending.
