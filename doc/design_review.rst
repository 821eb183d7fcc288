=====================================
eurygain design review: findings
=====================================

1. Findings on the plan
=======================

The plan and its second revision were reviewed by reading and calculation
before design work. The table gives each finding, its severity, the fix or the
reason for none, and the run that covers it, from the ``signoff sim`` runs
that the make targets in the last column start (or the sign-off run, ``make
signoff``), made on 2026-12-24. Each figure names its netlist. The channel's
runs simulate gm_core as extracted from its layout. r2 and r11 read nodes and
devices inside gm_core by name and run on this release's schematic. r8 (R8,
R13) and tbuf_off run tbuf alone and the slice bench (Section 2) one wlr_ota,
on schematics that this release did not change. Section 4's corner crossings
ran on the schematic of the release before, whose gain_array kept every
group's cascodes on vcp and whose C_A was 13 by 13 um. Section 5 sets every
channel row with the core extracted beside the schematic of 2026-12-24,
before the bias-line switches were made long. R1 to R11 were found on the
first plan and are kept with the differential channel's figures; R12 to R15
were found on revision 2, R16 to R21 on the release candidate (Section
6), whose repairs ran on 2026-12-25, R22 to R26 on the lowpass mode
(Section 7), and R27 on the THD of mismatch samples. Where a row of this table names the
sign-off run of 2026-12-25, that is the clean-clone CI run of commit
a85f7e2, started on 2026-12-25 after cm_sense's trim sinks were
degenerated, the last before this table's figures were written; rows that
name another run say so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - In the single-ended stage G2's amp well carried the output swing while
       its srv well was still, so its common mode moved and g_m2 followed the
       signal (HD2): −35.6 dB THD at tt, −34.4 dB at ss_cold.
     - Blocks thd_0db, thd_18db
     - The differential gain stage: G2's wells sit on amp_n and amp, whose
       common mode cm_sense holds at vcm; the bump is two stacks with the gate
       order swapped, since one stack left −44.6 dB of HD2.
     - The sign-off run of 2026-12-25 at full scale, core extracted: THD of
       outp − outn is −68.8, −60.3 and −71.3 dB at tt, ss_cold and ff_hot at
       0 dB (tran0; hd2 −81.5, −86.2 and −75.6 dB; hd3 −69.2, −60.3 and
       −75.6 dB) and −57.3, −56.8 and −54.0 dB at 18 dB (tran18; hd2 −63.6,
       −67.2 and −58.6 dB; hd3 −59.2, −57.5 and −57.6 dB). The 2 kHz
       amplitude of G2's well common mode, (amp + amp_n)/2, is 2.00, 2.89 and
       1.60 mV (tran0) and 2.08, 2.97 and 1.68 mV (tran18). Met; at 18 dB
       ff_hot misses the −55 dB aim (below). In an earlier ``make r1`` run,
       before the bias-line switches were made long, the 18 dB records gave
       −57.4, −57.1 and −56.2 dB and hd2 18 to 24 dB above its 0 dB figure:
       outp − outn still drifts
       by 0.64, 0.36 and 1.00 mV/ms across the window at tt, ss_cold and ff_hot
       (the servo settling after fast is cleared at 2 ms), and the rectangular
       window spreads that ramp into every bin. Fitted with a ramp beside the
       harmonics, the same records give hd2 −71.9, −73.6 and −73.6 dB and THD
       −61.8, −58.8 and −64.6 dB (a one-off least-squares fit of r1's records,
       not a project measurement). The row keeps the bench's figure, which
       includes the drift. In the clean-clone run of 2026-12-25 (commit
       0926f7c) the drift at ff_hot is 5.42 mV over the window and puts
       thd_18db at −54.06 dB, outside the aim (listed), and −63.53 dB with
       the ramp fitted out (doc/notes/thd18_servo_drift.md); the sign-off run
       of 2026-12-25 reads −54.03 dB there.
   * - R2
     - Tail headroom at ss, 1.62 V, −40 C with the wells of G2, G3 and cm_sense
       at vcm ± 100 mV.
     - Blocks gain, thd_0db, yield at ss_cold
     - W pfet_01v8 20/2 in weak inversion, a res_high_po per arm in place of
       the diode, GM 32/8, whose lower gate voltage lowers W's source, and 20
       um-long tail fingers.
     - ``make r2`` (headroom, ss_cold, codes 0 and 3, outputs at 400 mVpp,
       least value over the last period; schematic of this release, since the
       bench reads gm_core's inner nodes by name): vdd − tail is 0.294 V for G1, 0.293 V
       for G2, 0.234 V for G3, 0.542 V for cm_sense and 0.359 V for G5 at code
       0, and within 0.45 mV of these at code 3. Over the full-scale period a
       G1 unit moves by at most 0.008 %, the G2 unit by 0.003 %, a load finger
       by 0.029 % and a G3 tail by 0.32 %. Held.
   * - R3
     - Inversion level and amp loading depend on the code.
     - Blocks lp_edge or gain at code 3
     - Eight equal G1 slices and one G2 slice, each on a tail unit of three
       fingers and its own load fingers.
     - ac at codes 0 to 3 in the sign-off run (``make signoff``), core
       extracted: gain error −0.047 to −0.001 dB at tt, −0.046 to −0.002 dB at
       ss_cold and −0.073 to −0.038 dB at ff_hot over codes 0 to 3; f_LP
       10.72 to 10.73, 11.36 to 11.37 and 8.81 to 8.83 kHz, the −3 dB point at
       amp 20.2 to 20.3, 21.0 to 21.1 and 16.9 to 17.0 kHz, peaking at most
       0.066 dB. The edges move by less than 0.5 % with the code. Held.
   * - R4
     - Gain-error budget at −40 C with mirror, resistor and unit mismatch, and
       the common-mode offset of cm_sense, which G2's g_m follows.
     - Blocks yield
     - GM and its copies 32/8 (256 um²), resistors 28 um², cm_sense's two arm
       pairs into one mirror, the servo at 4 nA with four times its device
       area.
     - ``make r4`` (yield, 40 samples, ss_cold, core extracted): 40 of 40
       pass. Gain-error mean and σ −0.009 and 0.128, −0.015 and 0.109, −0.028
       and 0.101, −0.053 and 0.102 dB at codes 0 to 3 (from the run's 40
       sample logs), σ within the 0.15 dB aim; gain error from −0.292 to
       +0.263 dB over all codes; settled outp − outn σ 18.1 mV (−34.4 to +36.6
       mV), output common mode from vcm σ 17.1 mV (−27.0 to +39.4 mV). The
       draws are not the schematic's (Section 5). Held.
   * - R5
     - Lowpass edge at the corners and at the crossings of process, supply,
       temperature, res and MIM.
     - Blocks lp_edge at a crossing
     - Two code-independent poles, G2 on C_A and cm_sense's Miller capacitors,
       G3 (five fingers) on C_F of about 2.5 pF and the 1 pF pin, centred
       between ss_cold and ff_hot.
     - ac (as R3, core extracted) and the crossings' ac: f_LP 10.72 to 10.73
       kHz at tt, 11.36 to 11.37 kHz at ss_cold and 8.81 to 8.83 kHz at ff_hot.
       At the crossings the edge spans 7.13 to 14.27 kHz with the core
       extracted and 10 of 24 figures fall outside the row's window (Section
       5; 7.11 to 14.43 kHz on the schematic, Section 4); the spread of supply,
       temperature and MIM is wider than the window (doc/notes). The
       production trim of R20 closes it: 0 of 112 trimmed figures outside
       their windows.
   * - R6
     - Noise band differed between plan and bench.
     - Costs margin on noise, model_noise
     - One definition: inoise_total from 100 Hz to 10 kHz.
     - noise bench in the sign-off run of 2026-12-25, core extracted: 85.26,
       63.36 and 98.15 uVrms at tt, ss_cold and ff_hot, against 120. Met, and
       the 100 uVrms aim at ff_hot is met since the bias-line switches are long
       (R17).
   * - R7
     - Dynamic range band of the stretch row.
     - Costs the stretch row
     - Band fixed at 10 Hz to 100 kHz with every source counted.
     - Model bench in the sign-off run of 2026-12-25, core extracted: the
       dynamic range at code 0, 400 mVpp against the output noise from 10 Hz
       to 100 kHz with every source counted, is 49.09, 51.64, 47.55 and 48.95
       dB at tt, ss_cold, ff_hot and ss_hot_1v62 from the model, and 49.07,
       51.62, 47.51 and 48.90 dB from the same run's .noise of the whole IP,
       at the 10 kHz setting. Missed against the stretch 58 dB,
       as the plan expected; listed (model_dr).
   * - R8
     - The buffer's phase margin cannot come from a whole-IP deck.
     - Blocks tbuf_pm
     - tbuf_stb runs tbuf alone with its selects and enables from bench
       sources, outp's source impedance and 20 pF ∥ 1 MΩ.
     - ``make r8`` (tbuf_stb, tbuf alone, schematic, three corners): phase
       margin 74.3, 79.1 and 69.2 deg at tt, ss_cold and ff_hot, unity gain
       at 339, 292 and 368 kHz, closed-loop bandwidth 430, 352 and 489 kHz.
       Held. Since R18 the bench biases the buffer from the bias cell and
       sweeps nine cases (Section 6).
   * - R9
     - A gain-code change leaves outp − outn displaced while the servo settles.
     - Blocks tester_agree within CI time
     - Fast-settle for 3 ms after each code change.
     - ``make r9`` (code 0 to 3 at ss_cold, yield samples 1 to 4, core
       extracted): the step's peak from the settled outp − outn is 49.9, 15.1,
       8.9 and 24.0 mV for samples 1 to 4 without fast-settle and 49.8, 15.4,
       17.3 and 24.3 mV with it; sample 1's peak is a spike 0.17 ms after the
       step. outp − outn is back within 10 mV of its settled value 0 to 4.29
       ms after the step without fast-settle and 0.18 to 6.08 ms with it. With
       fast-settle sample 1 is within 2.1 mV from 0.3 ms on, but clearing fast
       at 3 ms moves it from −2.0 to −11.5 mV, the servo's own offset changing
       between its fast and normal currents, which then settles at the normal
       rate; this is case S2, and the tester waits 100 ms after clearing fast.
       Held, with that wait. The samples' draws are not those of the
       schematic's run (Section 5).
   * - R10
     - Tester verdicts near the gain limit flip with the buffer's error.
     - Costs margin on tester_agree
     - Buffer offset and gain removed by two vcm readings.
     - The procedure (tester/procedure.py) takes the buffer's gain and offset
       from vcm read at two levels; tests/test_tester.py plants a buffer 0.05
       dB high with 7 mV of offset and finds every code's gain error within
       1e−6 dB of the clean readings' once calibrated, and 0.05 dB off when
       only the tone passes the error. The tester bench in the sign-off run
       of 2026-12-25 (40 samples at ss_cold, core extracted): the calibrated
       tone at atb equals the tone on the output itself within 0.00019 dB
       (buffer_error_db), and every verdict equals the direct one. The tbuf bench in the sign-off run, core
       extracted, bus on outp: gain of atb against outp −0.0070, −0.0077 and
       −0.0089 dB at tt, ss_cold and ff_hot. Off, the bus leaks 4.4, 3.2 and
       35.8 pA (tbuf_off, tbuf alone, schematic). Held.
   * - R11
     - Each slice draws its tail and its load fingers.
     - Costs margin on supply_current
     - Budget counts every branch.
     - ``make r11`` (branches, tt, code 3, schematic of this release, run
       2026-12-25 after the trim sinks were degenerated): total 5.388 uA
       against the 5.2 uA aim: G1 tails 1.685, G2 tail 0.211, G1 loads
       1.105, G2 loads 0.138, G3p and G3n tails 0.372 each and mirrors 0.235
       each, cm_sense tail 0.284 and fixed sources 0.187, G5 tail 0.070 and
       loads 0.050, G4 tail 0.0045 and mirror 0.0030, reference 0.100,
       cascode biases 0.112, vb3's diodes 0.076, G4 divider 0.147, logic and
       leakage 0.003 uA. Over the aim, which stays open in signoff/pending
       (aim_supply_current).
   * - R12
     - The common mode of amp and amp_n carries a ripple at 2f, which G2's g_m
       turns into HD3 = \|s\|·V_cm/2.
     - Blocks thd_0db, thd_18db
     - cm_sense's arms degenerated by 0.9 MΩ, one amplifier into a single
       mirror, a high-impedance trim node with 1 pF Miller capacitors from amp
       and amp_n; the trim runs at several uS a node.
     - The sign-off run of 2026-12-25 (tran0 and tran18 at four corners, core
       extracted): the 2 kHz ripple of (amp + amp_n)/2 at full scale is at
       most 2.89 mV at 0 dB and 2.97 mV at 18 dB, against 9 mV; THD as in
       R1. ``make cmfb`` after the trim sinks were degenerated
       (2026-12-25): the trim's transconductance at 2 kHz is 4.74 to 4.92 uS
       at tt, 4.67 to 4.87 uS at ss_cold and 4.87 to 5.00 uS at ff_hot over
       codes 0 to 3, and the loop's phase margin 68.9 to 69.3, 66.8 to 67.3
       and 69.3 to 69.7 deg (cm_stability, at least 50). Held.
   * - R13
     - The tester calibrates the buffer at DC and reads it at 1 kHz.
     - Blocks tester_agree
     - The buffer's 1 kHz gain equals its DC gain within 0.005 dB.
     - ``make r8`` (tbuf alone, schematic): the buffer's gain at 1 kHz less its
       DC gain is 1.0e−05, −6.8e−06 and 1.8e−05 dB at tt, ss_cold and ff_hot.
       Held. The tester bench in the sign-off run of 2026-12-25 (40 samples at
       ss_cold, core extracted, tone at half of full scale) reads 0.017 to
       0.023 dB below the direct gain, and 0.019 dB below on the sample
       nearest a limit (sample 28, 0.196 dB inside it), inside the stated
       0.048 dB; its buffer error stays within the 0.005 dB chord-and-fit
       bound.
   * - R14
     - The slice's argument is x = 2v/V_L; G5 needs its own load fingers.
     - Corrects the plan's figures
     - G5 carries two load fingers of a third of its tail each, in bias, so the
       trim only takes mismatch.
     - ``make r14`` (cmfb, core extracted, 2026-12-25): each trim sink
       carries 99.8, 101.8, 105.8 and 113.8 nA at codes 0 to 3 at tt (78.9
       to 92.4 nA at ss_cold, 117.2 to 132.7 nA at ff_hot), of which 6.0 to
       20.1 nA at tt is the net mismatch trim beyond its fixed part; the
       common-mode offset of amp is 1.5 to 4.5 mV. Held.
       The model uses x = 2v/V_L: tests/test_model.py fits the harmonics of
       a small tone through the model's own transfer and finds the cubic term
       zero at w = 2 and the fifth-order term at −x⁵/180 of the linear one.
   * - R15
     - The tester bench's CPU time.
     - Costs the CI time aim
     - One seed timed first.
     - On the one seed timed first the 21-frame sequence took 2745 s of one
       thread alone (doc/notes/tester_frame_cost.md, three attempts at a
       frame's cost), against the aim of about 90 s; ``make tester
       TESTER_SAMPLES=12 JOBS=6`` (samples 1 to 12 of 40 at ss_cold, core
       extracted; 13 to 40 not run) took 3371 to 3850 s a sample with six at
       once. Since then the register runs event-driven in the tester bench
       (R16 to R21, Section 6): in the clean-clone run of commit 0926f7c a
       sample took 85 to 115 s, 95.6 s on average with eight at once, with
       the 12-bit frames and code 0's edge frames (R25), and the 40 samples
       run inside CI. Held. For scale:
       the power-up transient, the whole IP over 150 ms with the logic at
       transistor level and the core extracted, took 192 to 209 s of one thread
       at each corner (``make powerup``, file times of its run folders, three
       runs at once), against 115 to 145 s on the schematic of the release
       before.

2. Slice figures
================

The slice bench (``make slice``) runs one wlr_ota slice on a tail unit of three
fingers with the real bias block, wells at vdd − 0.6 V. V_L = (2/3)·I/g_m,
s = d ln g_m / dV_CM, N from the white density at 10 kHz, the 1/f part at
100 Hz the density there less the white density in quadrature, and the
resistor check is the ratio of the resistors' noise in .noise to 4kTR.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tail current (nA)
     - 210.6
     - 165.4
     - 235.1
   * - g_m (nS)
     - 184.7
     - 208.5
     - 168.2
   * - V_L (V)
     - 0.760
     - 0.529
     - 0.932
   * - κ of W
     - 0.785
     - 0.746
     - 0.805
   * - s (1/V)
     - −0.460
     - −0.736
     - −0.328
   * - N (effective noise devices)
     - 4.86
     - 4.20
     - 5.08
   * - white density at 10 kHz (nV/√Hz)
     - 1791
     - 1306
     - 2123
   * - 1/f part at 100 Hz (nV/√Hz)
     - 1707
     - 1332
     - 1888
   * - vdd − tail (V)
     - 0.581
     - 0.269
     - 0.877
   * - resistor noise / 4kTR
     - 1.000
     - 1.000
     - 1.000

Run: ``make slice`` (schematic, 2026-12-24). The resistors make thermal
noise in .noise at every corner. V_L rises from 0.53 V to 0.93 V between
ss_cold and ff_hot as κ and the temperature rise, which sets the noise at
ff_hot.

3. Cases from the second review
===============================

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Id
     - Failing case
     - Disposition
     - Test or run
   * - S1
     - In a differential stage whose servo moves only the common mode, G1's
       offset leaves amp − amp_n at up to −400 mV at code 3, and amp_n swings
       into vdd.
     - G4 integrates outp − outn and G5 feeds a differential correction into
       amp and amp_n, so the servo removes every offset inside the loop.
       cm_sense holds the common mode.
     - ``make r1`` (G2's wells at full scale) and ``make r4``, core
       extracted: G2's wells swing by at most 3.01 mV at 2 kHz at full scale
       (R1), and every one of the 40 yield samples settles with outp − outn
       within −34.4 to +36.6 mV and the outputs' common mode within 39.4 mV of
       vcm (R4). Held.
   * - S2
     - The tester reads 1 ms after clearing fast, while srv still carries part
       of the fast-mode offset.
     - The tester settles with short set, clears fast and waits 100 ms before
       reading. Built: the tester's frame table (benches/frames.toml, read
       by scripts/frames.py for every register bench) sets short and fast, holds 3 ms,
       clears fast and waits 100 ms before each reading, and the bench refuses
       a table that breaks the rule (tests/test_tester.py).
     - ``make r9`` and ``make powerup``: with fast-settle, outp − outn is
       within 10 mV of its settled value from 0.18 to 6.08 ms after the code
       step on, clearing fast included, and clearing fast moves it by up to
       9.5 mV (R9, core extracted). At power-up (core extracted), with the
       register in reset, the common-mode loop settles within 5 mV in 1.56,
       0.67 and 3.34 ms, srv within 5 mV of its operating point in 74.7, 90.0
       and 68.3 ms and outp − outn within 10 mV in 48.9, 56.8 and 54.3 ms at
       tt, ss_cold and ff_hot; the settled outp − outn is 0.87, 1.08 and 4.97
       mV and amp's common mode 5.3, 5.1 and 4.7 mV from vcm. Each settles
       inside 100 ms.

4. Corner crossings
===================

``make crossings`` runs the shortest bench of each block at the twelve corners
of review/crossings.toml (ss and ff at −40 and 85 C, 1.62 and 1.98 V, res and
cap high and low, fast and hot at 1.62 V among them), outside CI.

Run: ``make crossings`` (schematic of the release before, 2026-12-24): ac at
codes 0 and 3, and slice, cmfb at codes 0 to 3, tbuf_stb, noise and tran0 at
each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over the twelve crossings
     - Worst crossing
   * - gain error (ac)
     - −0.104 to +0.017 dB
     - ff, 1.98 V, 85 C, res and cap high
   * - f_HP
     - 7.30 to 11.39 Hz
     - ff, 1.62 V, 85 C, res and cap low
   * - f_LP
     - 7.11 to 14.43 kHz, 10 of 24 outside 8 to 12.5 kHz
     - ss, 1.62 V, −40 C, res and cap low (high); ff, 1.98 V, 85 C, res and cap
       high (low)
   * - peaking
     - 0.028 to 0.093 dB
     - ff, 1.98 V, 85 C, res and cap high
   * - THD at 0 dB (tran0)
     - −77.3 to −58.0 dB
     - ss, 1.62 V, −40 C, res and cap low
   * - gain error at full scale (tran0)
     - −0.079 to +0.048 dB
     - ss, 1.62 V, 85 C, res and cap high
   * - noise
     - 61.3 to 112.5 uVrms
     - ff, 1.98 V, 85 C, res and cap high
   * - cm_stability phase margin
     - 57.9 to 73.9 deg
     - ss, 1.62 V, −40 C, res and cap low, code 0
   * - tbuf phase margin
     - 63.9 to 85.4 deg
     - ss, 1.62 V, −40 C, res and cap low
   * - slice g_m
     - 164.7 to 212.3 nS
     - ff, 1.98 V, 85 C (low); ss, 1.62 V, −40 C (high)
   * - slice vdd − tail
     - 0.269 to 0.877 V
     - ss, 1.62 V, −40 C, res high, cap low

Every row but lp_edge holds at every crossing. The lowpass edge moves with
the supply as the slice's g_m does (which falls by 12 to 18 % from 1.62 to
1.98 V), by a further factor of 1.24 from −40 to 85 C at ff, 1.98 V that the
slice does not show (not analysed), and with the MIM spread of about ±11 %;
doc/notes/crossing_lowpass.md gives the factors. The production trim
closes the case (R20, Section 6).

Before GM went from 8/16 to 32/8, the crossing at ss, 1.62 V, 85 C, res and
cap high read −47.1 dB THD and −0.40 dB of gain at full scale (tran0), with
−0.28 dB in ac: W's source-well junction was forward-biased by 0.10 to
0.14 V, and its parasitic bipolar took part of each arm's current
(doc/notes/source_well_bipolar.md). With 32/8 the same crossing reads
−63.1 dB and −0.08 dB, and the sign-off configuration keeps it as a fourth
corner, ss_hot_1v62, at which every row without a corner list of its own is
judged.

At that corner tran18 reads −53.6 dB THD, hd3 −54.7 dB (−56.1 dB with the
servo's drift fitted out as in R1), against −63.1 dB for tran0. At code 3
G1's wells swing an eighth as far as G2's, so G2's own nonlinearity, with
what is left of the junction's current, is no longer matched by G1's as it
is at code 0. The row's −46 dB holds there; the −55 dB aim, set for the three
locked corners, is not met at this fourth one.

5. The extracted core
=====================

gm_core is drawn by layout/gm_core.tcl (README, Section 4) and extracted by
``signoff`` with Magic, wiring capacitance only. The table sets each channel
row with the core extracted (``signoff run signoff/eurygain.toml``, the
sign-off run of 2026-12-24) beside the same benches with gm_core from its
schematic (``make schematic``, the same day and netlists), both before the
bias-line switches were made long (R17); ``make schematic`` was not rerun on
this release, whose extracted figures are in the README's results. Each figure
is the worst of codes 0 to 3 where the row has codes; tt, ss_cold, ff_hot and
ss_hot_1v62 in that order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Row
     - Limit
     - Schematic
     - Extracted core
     - Shift against the margin
   * - gain (ac)
     - ±0.6 dB
     - −0.044, −0.043, −0.069, −0.090 dB
     - −0.047, −0.046, −0.073, −0.081 dB
     - at most 0.004 dB of 0.53 dB or more
   * - thd_0db (tran0)
     - ≤ −46 dB
     - −68.8, −60.7, −71.6, −62.6 dB
     - −68.8, −60.4, −71.7, −68.0 dB
     - 0.3 dB of 14.7 at ss_cold; 5.4 dB better at ss_hot_1v62
   * - thd_18db (tran18)
     - ≤ −46 dB
     - −57.4, −56.9, −56.2, −53.6 dB
     - −57.4, −57.1, −56.2, −54.5 dB
     - under 0.9 dB of 7.6 or more
   * - hp_edge (ac)
     - ≤ 25 Hz
     - 9.72, 7.59, 11.12, 9.13 Hz
     - 9.77, 7.62, 11.15, 9.18 Hz
     - 0.05 Hz of 13.9
   * - lp_edge (ac)
     - 8 to 12.5 kHz
     - 11.31, 11.97, 9.33, 11.13 kHz (least, or greatest at ss_cold)
     - 10.72, 11.37, 8.81, 10.60 kHz
     - 0.52 kHz of 1.33 at ff_hot (39 %): by design, see below
   * - noise
     - ≤ 120 uVrms
     - 84.9, 62.8, 109.0, 86.7 uVrms
     - 85.5, 63.2, 109.7, 87.3 uVrms
     - 0.7 uVrms of 11.0 at ff_hot
   * - function (tran18)
     - ±0.6 dB
     - −0.059, −0.076, −0.072, −0.121 dB
     - −0.061, −0.078, −0.075, −0.107 dB
     - at most 0.003 dB
   * - peaking (ac)
     - ≤ 1 dB
     - 0.034, 0.040, 0.061, 0.036 dB
     - 0.037, 0.042, 0.066, 0.038 dB
     - 0.005 dB
   * - cm_stability (cmfb)
     - ≥ 50 deg
     - 68.9, 66.3, 66.6, 69.8 deg
     - 67.6, 65.0, 65.0, 68.7 deg
     - 1.6 deg of 16.6 at ff_hot
   * - supply_current, tbuf_gain, tbuf_pm, yield
     - as README
     - (not run on this release's schematic)
     - 5.09 uA; −0.0095 dB worst; 69.2 deg worst; 40 of 40
     - yield: other draws, see below

Rows that moved by more than a third of their margin:

- lp_edge. The core's wiring puts about 0.2 pF on amp and amp_n, so C_A was
  cut from 13 by 13 um to 10.5 by 10.5 um to centre the edge with the core
  extracted (8.81 to 11.37 kHz, against 8.86 to 11.40 kHz on the schematic of
  the release before). On this release's schematic, which lacks that wiring,
  the edge sits about 5 % higher. doc/notes/extracted_amp_load.md gives the
  cause and the runs.
- thd_0db. The first drawing lost 12.6 dB at ff_hot (−57.5 dB against
  −70.1 dB): the node between an off load finger and its cascode floated and
  was charged from amp near its peaks. Off groups now cut their cascodes off,
  and the row holds within 0.3 dB of the schematic at the three locked corners;
  doc/notes/floating_cascode_node.md gives the bisection of the extracted
  netlist and the fix. At ss_hot_1v62 the extracted core reads 5.4 dB better
  than the schematic (hd3 −68.3 against −62.7 dB). The drawn W device is two
  fingers of 10 um with a shared source, 2.9 um² of source diffusion against
  5.8 um² in the schematic's one finger, and at this corner the source-well
  junction's current was what limited THD (doc/notes/source_well_bipolar.md);
  the smaller junction is the likely cause, not checked by a run of its own.

At the twelve corner crossings (``signoff sim review/crossings.toml ac
--at code=0,3``, the first half of ``make crossings``, which now simulates the
extracted core; 2026-12-24) the lowpass edge spans 7.13 to 14.27 kHz and 10 of
24 figures fall outside 8 to 12.5 kHz, as on the schematic of Section 4
(7.11 to 14.43 kHz); the gain error spans −0.110 to +0.017 dB, f_HP 7.34 to
11.43 Hz and peaking 0.028 to 0.093 dB. The rest of ``make crossings`` was not
run on the extracted core.

The paragraph below is from the sign-off run of 2026-12-24, with the short
switches and the register first in the channel; R19 in Section 6 gives both
runs on this release. The yield row's 40 samples on the extracted core are
not the same draws as on the schematic: the extracted netlist has other device instances (each GM as a
two-finger 16/8 device, each arm's resistor as four 20 um segments, W as two
fingers), so the mismatch draws land elsewhere. With the core extracted, 40 of
40 pass at ss_cold; the gain-error σ is 0.128, 0.109, 0.101 and 0.102 dB at
codes 0 to 3 (means −0.009, −0.015, −0.028 and −0.053 dB), gain error from
−0.292 to +0.263 dB over all codes, and the settled outp − outn lies within
−34.4 to +36.6 mV (σ 18.1 mV), from the sign-off run's 40 sample logs.

6. Findings on the release candidate
=====================================

The release candidate was read by one fresh reviewer against the
specification, and a sixth finding came from runs at process corners
outside the sign-off set. The table gives each finding, its fix and the run
that covers it. The runs were made on 2026-12-25 with gm_core extracted
unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R16
     - The tester's stated gain error of 0.01 dB leaves out the channel's
       noise: at a tenth of full scale over 2 ms, σ of the gain reading is
       near 0.1 dB at code 3.
     - Breaks the production-test claim near the limits
     - The procedure states its error at each code from the output noise
       densities of ``make bus_noise`` (committed in
       tester/noise_density.toml), the record's length and the tone's level;
       the tone is half of full scale over five periods; the verdict is
       guard-banded by the stated error (doc/production_test.md, Section 4).
     - ``make bus_noise``: 3σ_G of 0.012 to 0.025 dB and a stated error of
       0.035 to 0.048 dB over the codes and the four corners (3σ_G at most 0.05
       dB). tests/test_tester.py: seeded noisy records at the committed
       density give a spread within a factor of 1.5 of the stated σ, and parts
       0.1 dB inside and outside ±0.6 dB get the right verdict on every seed.
       The tester bench prints the stated error, 0.0482 dB at code 3 on every
       sample of the sign-off run. The transient bench is noiseless. Held.
   * - R17
     - Minimum-length switches and pull-ups on vbp and the group lines leak
       29 nA of 119 nA into vbp at ff_hot.
     - Costs the noise aim at ff_hot, a term of R20
     - Every switch and pull-up on a bias, group or cascode line, and the
       bias cell's buffer and fast-settle switches, is 0.42/1 um, drawn in
       layout/gm_core.tcl with the schematic (doc/notes/bias_line_leakage.md).
     - switch_leak row in the sign-off run: 0.0084 to 0.0120 nA into vbp at
       the four corners (at most 1 nA; 29.27 nA at ff_hot before).
       ``signoff run signoff/gm_core.toml``: DRC clean, LVS match, the layout
       fault caught. Noise in the sign-off run: 85.26, 63.36, 98.15 and 86.48
       uVrms, so the ff_hot aim of 100 uVrms is met at its third attempt.
       The lowpass edge at ff_hot rose from 8.81 to 11.24 kHz. Held.
   * - R18
     - tbuf_stb biases the buffer from an ideal current and runs one bus at
       one level.
     - Breaks the rule against ideal sources between blocks
     - tbuf_stb biases tbuf from the bias cell fed by the 100 nA PTAT
       reference, with gain_array at code 3 on vbp, and sweeps bus 1 to 3 at
       −100, 0 and +100 mV (vcm itself in the bus-3 cases); its figures are
       the schematic's.
     - tbuf_pm in the sign-off run, worst of the nine cases: 73.0, 77.4, 68.3
       and 76.2 deg at tt, ss_cold, ff_hot and ss_hot_1v62 (at least 50).
       tests/test_tbuf_stb.py checks the worst case picked in both orders.
       Held.
   * - R19
     - Yield runs on the extracted core only, called the stricter case with
       no run to show it.
     - A record fault
     - The yield bench runs on the schematic too (``make r19``), and the
       claim is removed.
     - ``make r19`` (schematic, 40 samples at ss_cold, 2026-12-26, after the
       trim sinks were degenerated): 40 of 40, gain-error σ 0.153, 0.140,
       0.122 and 0.118 dB at codes 0 to 3, gain error −0.402 to +0.320 dB,
       outp − outn −42.3 to +50.2 mV. Sign-off run of 2026-12-25 (extracted):
       40 of 40, σ 0.119, 0.103, 0.100 and 0.102 dB, gain error −0.404 to
       +0.210 dB, outp − outn −31.8 to +33.7 mV. Neither is the stricter at
       every figure; the schematic's σ at code 0 misses the 0.15 dB aim by
       0.003 dB and is listed (aim_gain_sigma_schematic).
   * - R20
     - The lowpass edge leaves its window at corner crossings (7.13 to 14.27
       kHz).
     - Fails a binding row at legitimate operating points
     - R17 removes the temperature term at ff. G3's tails move to their own
       line vb3, fed by a 3-bit trim of 4 to 11 units (8 at reset), and the
       production test picks the code at 1.8 V, 27 C from the 10 kHz over
       1 kHz gain (doc/production_test.md, Section 5).
     - ``make crossings_trim`` (2026-12-25, before cm_sense's trim sinks
       were degenerated, which moved the sign-off edges by at most 0.3 %;
       each process and MIM setting of the twelve
       crossings and sf, fs trimmed at 1.8 V, 27 C from its ac reading,
       codes −2 to +2, then the edge read at the crossing at codes 0 and 3):
       9.02 to 11.62 kHz, 0 of 28 figures outside 8 to 12.5 kHz, and every
       lower setting inside its window (R22). The trim's reading there
       comes from the channel's ac at the outputs; the tester bench reads
       the same edge through the bus, 0.36 to 0.51 % below the ac edge on
       its samples in the sign-off run of 2026-12-25 (R25). Closed at the
       first attempt with the trim.
   * - R21
     - At sf the noise bench's .noise falls onto a dead bias and prints 19.6
       Vrms.
     - A false figure at any corner
     - Every bench that starts from an operating point checks it
       (benches/op_check.inc, the tester's and the model's own checks) and
       prints op_live, held at 1 by a row of each bench; the noise benches
       set a nodeset on vbp and a gmin factor of 30 (doc/notes/
       noise_dead_bias.md, doc/notes/op_check_hides_fault.md).
     - Every op_live row reads 1 in the sign-off run, and all three planted
       faults are caught. ``signoff sim review/crossings.toml noise``: 85.05
       uVrms at sf and 85.70 uVrms at fs; before the gmin factor the check
       flagged the dead state at sf (vdd current −21.7 uA, amp 1.067 V from
       vcm). tests/test_bench_measures.py and its neighbours run each checked
       deck on a live and on a dead stand-in. Held.


7. Findings on the lowpass mode
===============================

The lowpass settings, the trim field and the production trim step were
read by a fresh reviewer against the specification and the plan, who ran
single benches at single corners (gm_core extracted, the other cells from
their schematics) to show each case. The table gives each finding, its fix
and the run that covers it, all of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R22
     - The trim code picked at the 10 kHz setting over-corrects the lower
       settings, where the edge is G3's pole alone: at ff, 1.98 V, −40 C,
       res and cap low, code −2 puts the 5 kHz setting at 3588 Hz (0.72 of
       nominal) and the 1.25 kHz setting at 927 Hz (0.74).
     - Breaks the 0.8 to 1.25 window of a setting at a legitimate operating
       point
     - The procedure gives lp = 1 to 3 a code of their own, lp_trim_low,
       which centres G3's pole from the part's scale, with a verdict of its
       own; the host writes it whenever lp is 1 to 3 (production test
       document, Section 5). The 5 kHz setting's diode group is two
       fingers at 0.9 width (D of 2.8), which centres that setting.
     - ``make crossings_trim`` (before the trim sinks were degenerated, as in
       R20): every setting at every crossing and at sf
       and fs, codes 0 and 3, lies inside its window, 0 of 112 figures
       outside: 0.902 to 1.162 of nominal at 10 kHz, 0.815 to 1.085 at 5
       kHz, 0.852 to 1.178 at 2.5 kHz and 0.822 to 1.156 at 1.25 kHz.
       tests/test_tester.py and tests/test_trim_runs.py hold the codes'
       rules. Held.
   * - R23
     - G3's bias was not a count of the nFET bias: the trim unit (4/8 um)
       carried 0.287 of xcnb at ss_cold and 0.366 at ff_hot against 0.375
       by width, so the 1.25 kHz setting spread 0.85 to 1.19 of nominal over
       the sign-off corners; 12 mismatch samples at ss_cold put the 5 kHz
       setting 2σ above its lower bound.
     - Costs the settings' margin
     - Each trim unit is three copies of xcnb in series, a third of its
       current by count, and C_F grows to 38.5 um square (about 3 pF) to
       centre the settings, with the 5 kHz setting's diode group at 0.9
       width (R22). A cascode on the units does not fit: vb3 sits 0.44 V
       above vss at ss_cold.
     - lp_ac at the four corners: 0.92 to 1.14 of nominal at every lower
       setting and 1.02 to 1.11 at 10 kHz. lp_trim at ss_cold, 12 mismatch
       samples (before the trim sinks were degenerated): 5 kHz setting 4447 to 4794 Hz (σ 97 Hz), 1.25 kHz setting
       1105 to 1190 Hz (σ 25 Hz). Held.
   * - R24
     - The committed trim table came from the design equations, whose edge
       factors at codes −4 and +3 lay 3.6 % and 2.6 % from the runs'.
     - Understates the procedure's error near the ends of the trim's reach
     - ``make trim_table`` writes the table from lp_trim runs at tt at every
       code (scripts/trim_runs.py, tests/test_trim_runs.py; the committed
       table predates the degenerated trim sinks); the two-pole
       fit meets every run within 0.37 %.
     - The trimmed crossings of R22 use the procedure's rule on that table.
       Held.
   * - R25
     - The 10 kHz readings doubled a tester sample's CPU time (122.5 s alone
       against 57 s).
     - Threatens CI's time
     - The 10 kHz tone is read over five periods after 0.2 ms, with
       breakpoints every 10 us, so the 10 kHz gate lasts 2 ms; the stated
       edge error comes from those short records (production test
       document, Section 5).
     - Clean-clone run of 2026-12-25 (commit 0926f7c), sign-off, tester:
       85 to 115 s of ngspice CPU a sample, 95.6 s on average with eight
       runs at once, and the untrimmed edge 0.37 to 0.57 % below the direct
       ac edge against a stated error of 2.2 to 2.4 %; that run took 14,621 s
       of user CPU. The clean-clone run of commit baf35bc, pinned to two
       cores, took 44 to 56 s a sample and 77 min 33 s and 9,011 s of user
       CPU in all, inside the budget of about 11,000 s
       (doc/notes/ci_cpu_time.md, Section 5). The sign-off run of 2026-12-25
       (commit a85f7e2, two cores) took 26 to 42 s a sample and 71 min 43 s
       and 8,217 s in all with the thd_mm bench added, near 10,500 s at the
       earlier run's pace (Section 6 of the same note). Held.
   * - R26
     - At the 1.25 kHz setting the input-referred noise from 100 Hz to 10
       kHz at code 3 exceeds 120 uVrms (121.7 uVrms at tt), because G3 runs
       at a thirteenth of its reset current.
     - None for a binding row: the noise row holds at the reset setting
     - The datasheet gives each setting's noise over 100 Hz to 10 kHz and
       over 100 Hz to its own edge, and says that the noise row holds at the
       10 kHz setting.
     - ``make lp_modes`` (lp_noise, extracted, run again after the trim sinks
       were degenerated): 92.7, 102.6 and 121.7 uVrms
       at tt and 105.7, 115.9 and 135.8 uVrms at ff_hot at the 5, 2.5 and
       1.25 kHz settings; the model over each setting's own band gives
       64.7, 50.4 and 41.0 uVrms at tt and 73.9, 57.1 and 46.1 uVrms at
       ff_hot (sign-off run of 2026-12-25, model bench). The datasheet's mode table (Section 7) gives both.
   * - R27
     - Mismatched trim sinks turned the slices' 2f common-mode current into
       HD2 (−31.1 dB, ss_cold sample).
     - Blocks thd_0db
     - Degenerated 32 um² sinks.
     - Sign-off run, thd_mm, ten ss_cold seeds: worst −47.5 dB (code 0), −51.8 dB (code
       3). Held.
