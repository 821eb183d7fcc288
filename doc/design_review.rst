=====================================
eurygain design review: findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before design work, by reading and calculation. The table
gives each finding, its severity, the fix or the reason for none, and the run
that covers it. Figures are from the schematic (no block is drawn yet), from
the ``signoff sim`` runs that the make targets in the last column start, made on
2026-12-23 with the netlists of this release.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - G2's amp well carries the output swing while its srv well is still, so
       its common mode moves and g_m2 follows the signal (HD2).
     - Blocks thd_0db, thd_18db
     - None in the single-ended form. The differential gain stage is the fix
       and is not built yet; both THD rows are on the pending list.
     - ``make r1``: s = −0.33 /V at tt, −0.44 /V at ss_cold, −0.23 /V at
       ff_hot (slice). G2 alone at 400 mVpp: −35.6 dB THD at tt (follower).
       tran0 −35.6 dB and tran18 −36.4 dB at tt, −34.4 and −33.8 dB at ss_cold. Missed.
   * - R2
     - Tail headroom at ss, 1.62 V, −40 C with G2's and G3's wells at 1.22 V.
     - Blocks gain, thd_0db, yield at ss_cold
     - W and S are wide and short (IC about 0.01), S sits in a well at its
       source, and vcp splits the top drop between G3's mirror and G2's
       cascode.
     - ``make r2`` at ss_cold, amp at vcm + 0.2 V: vdd − tail is 0.353 V (G1),
       0.319 V (G2), 0.178 V (G3); unit currents move by 0.00 %, −0.26 % and
       −0.45 %. Codes 0 and 3 agree within 1 mV. Held.
   * - R3
     - Inversion level and amp loading depend on the code.
     - Blocks lp_edge or gain at code 3
     - Eight equal G1 slices and one G2 slice, every slice at one unit.
     - ``make r3``: f_LP 9.7 to 10.4 kHz and the −3 dB point at amp 16.2 to
       19.0 kHz at codes 0 and 3 over the three corners. Held.
   * - R4
     - Gain error budget at −40 C with mirror mismatch and G2's shifted
       common mode.
     - Blocks yield
     - Mirrors enlarged to 128 and 256 um2, cascodes lengthened, servo
       devices enlarged. C_A keeps amp the G2 loop's dominant pole.
     - ``make r4`` (yield, 40 samples, ss_cold): 38 of 40 pass, the row's
       bar exactly. Gain error mean and sigma −0.05 and 0.27, −0.06 and
       0.26, −0.09 and 0.25, −0.14 and 0.25 dB at codes 0 to 3; output
       offset sigma 43 mV. Held, with no margin.
   * - R5
     - Lowpass edge at the corners and at the crossings of process and MIM.
     - Blocks lp_edge at a crossing
     - I3 = 1 uA, C_A = 0.8 pF and C_F = 3.5 pF from the measured V_L; edge
       centred near 10 kHz.
     - ``make r3`` and ``make crossings`` (ss with cap low, ff with cap high,
       ff cold and ss hot at 1.62 V): f_LP 8.45 kHz (ff, cap high) to
       11.9 kHz (ss, cap low), gain error −0.05 to −0.15 dB. Held.
   * - R6
     - Noise band differed between plan and bench.
     - Costs margin on noise, model_noise
     - One definition: inoise_total from 100 Hz to 10 kHz.
     - noise bench: 151 uVrms at tt, 117 at ss_cold, 150 at ff_hot. Missed
       at tt and ff_hot, on the pending list (V_L is 1.39 V, see doc/notes).
   * - R7
     - Dynamic range band of the stretch row.
     - Costs the stretch row
     - Band fixed at 10 Hz to 100 kHz with every source counted.
     - Model bench, not built yet (pending).
   * - R8
     - The buffer's phase margin cannot come from a whole-IP deck.
     - Blocks tbuf_pm
     - tbuf_stb runs tbuf alone with sel and en from bench sources.
     - ``make r8``: 74.8 deg at tt, 79.8 at ss_cold, 69.7 at ff_hot; 64.6 to
       83.5 deg at the four crossings. Held.
   * - R9
     - A gain-code change leaves out displaced for about 100 ms.
     - Blocks tester_agree within CI time
     - Fast-settle for 3 ms after each code change. tran18 uses it: frame 1
       sets fast and code 3, frame 2 clears fast after 2 ms.
     - Tester bench not built yet (pending). tran18 at tt: −0.13 dB.
   * - R10
     - Tester verdicts near the gain limit flip with the buffer's error.
     - Costs margin on tester_agree
     - Buffer offset and gain removed by two vcm readings.
     - Tester not built yet (pending). tbuf bench: −0.007 dB at tt.
   * - R11
     - Each cell draws 5/3 of its tail.
     - Costs margin on supply_current
     - Budget counts 5/3 a cell.
     - ``make r11`` at tt, code 3: total 4.99 uA; reference 0.10, cascode
       biases 0.22, G4 divider 0.11, G1 2.62, G2 0.33, G3 1.61, G4 0.002,
       logic and leakage 0.003 uA. Held.

2. Block figures that replaced the plan's estimates
===================================================

The slice bench (``make slice``) runs one wlr_ota slice on a 2 × ibias unit with
the real bias block. Its figures replaced the plan's κ ≈ 0.7, V_L ≈ 0.6 V and
N ≈ 7.5 before I3, C_F and C_A were fixed.

.. list-table::
   :header-rows: 1

   * - Corner
     - g_m (nS)
     - V_L (V)
     - κ of W
     - N
     - s (1/V)
   * - tt
     - 95.6
     - 1.39
     - 0.843
     - 7.1
     - −0.33
   * - ss_cold
     - 100.3
     - 0.98
     - 0.816
     - 7.5
     - −0.44
   * - ff_hot
     - 111.0
     - 1.38
     - 0.856
     - 6.4
     - −0.23

3. Cases from the second review
===============================

Two further cases were found by reading the plan. Neither was simulated,
because the parts they concern are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Id
     - Failing case
     - Disposition
     - Test or run
   * - S1
     - In the differential gain stage the servo moves only the common mode,
       so G1's offset (up to about 25 mV at −40 C) leaves amp − amp_n at
       −400 mV at code 3, and amp_n then swings into vdd. The ±400 mV
       differential swing alone gives about −42 dB THD.
     - Not built yet. The differential stage must hold its common mode at
       vcm, cancel G1's offset through a differential correction, and take
       its V_L for −46 dB at −40 C within the noise and current rows.
     - Listed as differential_gain_stage on the pending list.
   * - S2
     - The tester reads 1 ms after clearing fast. srv then still carries part
       of the tone and the fast-mode offset, so gain reads 0.15 dB off and a
       leaky srv passes.
     - Not built yet. The tester settles with short set, clears fast, waits
       100 ms before reading offset or applying the tone, and takes its
       direct verdict from normal-mode op and ac runs of the same sample.
     - Listed as tester_settle_rule on the pending list.
