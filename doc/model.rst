=====================================
eurygain channel model
=====================================

1. Model
========

The model (eurygain/model.py) describes the differential channel by its
three nodes: amp and amp_n, outp and outn, and srv. Currents are
differential (into amp less into amp_n), and capacitances are each side's in
differential mode. Every transconductor kind is one slice whose output
current follows Eq. 19 of the paper (Sarpeshkar, Lyon and Mead, "A Low-Power
Wide-Linear-Range Transconductance Amplifier", Section 2)::

    i = I_B sinh x / (β + cosh x),   x = 2v / V_L,   β = 1 + w/2

so that g_m = 2 I_B / ((1 + β) V_L), which is (2/3) I_B / V_L at w = 2. Each
slice also has an internal lag, 1/g(s) = (1 + s τ1 + s² τ2) / g_m, from its
gate and mirror nodes. At code k, with n = 2^k G1 slices on::

    C_A s v_A = n g_1 v_in − g_2 v_A − g_5 v_S + i_A
    C_F s v_O = g_3 (v_A − v_O) + i_O
    C_S s v_S = g_4 v_O + i_S

The gain is n g_1 / D with D = (g_2 + s C_A)(g_3 + s C_F) / g_3 + g_4 g_5 / (s
C_S), so the gain is a count of slices, the lowpass comes from G2 on C_A and
G3 on C_F, and the highpass is g_4 g_5 / (2π C_S g_2).

Noise is the paper's shot-noise form (Section 5): the output current i_p −
i_n of a slice has a white density N · 2q · I_tail/3, N sources of one arm's
current at w = 2, plus a fitted K / f^m. The table lists every source that
the model counts, and the node where it enters.

.. list-table::
   :header-rows: 1

   * - Source
     - Form
     - Node
   * - G1 (n slices), G2
     - N, K and m of the core slice
     - amp
   * - load fingers of G1 and G2 (n + 1 pairs)
     - shot form of a finger's current, fitted count, 1/f
     - amp
   * - G5 and its load fingers in bias
     - N, K and m of the G5 slice; the load pair as above
     - amp
   * - cm_sense trim
     - shot form of the trim current at each code, 1/f
     - amp
   * - G3p, G3n (slice and pFET mirror)
     - N, K and m of the follower
     - outp, outn
   * - G4
     - shot form of its tail current, 1/f
     - srv
   * - in_switch
     - 4kT R_on for each input
     - input

The input-referred figure at code 3 integrates over 100 Hz to 10 kHz, as the
noise bench does. The dynamic range compares 400 mVpp at the input of code 0,
times the model's 1 kHz gain, with the output noise over 10 Hz to 100 kHz.

For distortion, the same three node equations are integrated with the fitted
transfers of each slice by a fixed-step Runge-Kutta method, from their
small-signal steady state, and the harmonics of outp − outn are taken by FFT
over whole periods. Mismatch enters as the relative σ of one slice's g_m
against the other slices of its draw, so the gain-error σ at code k is 8.69 σ
(1/n + 1)^½ dB.

2. Parameters from block runs
=============================

The model bench (eurygain/model_bench.py, bench model of
signoff/eurygain.toml) writes its block decks into the run folder at the
corner that it is run at, with the header that signoff supplies and the cells
of the run-time board, and runs them with ngspice in one thread. The table
gives each block run and what is fitted from it.

.. list-table::
   :header-rows: 1

   * - Block run
     - Cells
     - Gives
   * - core_load
     - gm_core (as supplied, extracted), bias; codes 0 and 3
     - DC currents of the core on vbp, vcp and vcn, carried by every block
       run below
   * - core
     - wlr_ota on three tail fingers, two load fingers, bias
     - I_tail, κ, Eq. 19 fit over ±0.4 V (I_B, V_L, β), τ1 and τ2, N, K and m,
       well and output capacitance, the load pair's noise
   * - follower
     - follower on bias's G3 tail
     - the same for G3, wells driven in antiphase
   * - follower_lp1 to follower_lp3
     - the same, bias's lp1 to lp3 driven for lowpass settings 1 to 3
     - the same for G3 at each setting (Section 5)
   * - servo_return
     - wlr_ota on bias's G5 tail, bias's G5 loads
     - the same for G5, and its loads' noise
   * - trim
     - cm_sense in its loop, bias
     - trim noise at each code's trim current, differential input capacitance
   * - servo
     - wlr_servo on bias's G4 tail, tbuf off
     - g_4, noise current into srv, its well and the buffer's input capacitance
   * - switch
     - in_switch on
     - R_on
   * - mismatch_1 to mismatch_20
     - nine wlr_ota slices on their own tail units, bias
     - g_m spread, with mismatch on and seeds 1 to 20
   * - capacitors
     - each MIM size of the netlist
     - its value at the corner

The explicit capacitors on amp, amp_n, outp, outn and srv (MIM instances,
wiring and the extracted core's capacitors, the 1 pF pin loads) are read from
the run-time board, a capacitor to the other side counted twice. cm_sense's
Miller capacitors are held by its block run instead. The well, drain and
cm_sense capacitances from the block runs are added to them.

The trim run needs the current that the trim sinks in the channel. Each
slice's load finger carries a little more than the arm that it feeds, so the
trim takes its fixed source plus (n + 1) times that excess and G5's, and the
run puts each code's excess into amp and amp_n through a noiseless source.

In the same command the bench runs benches/noise.sp's own .noise of the whole
IP at code 3 on the run-time board, and the same deck at code 0 over 10 Hz to
100 kHz, so the model is compared with the transistors at the same corner and
on the same netlists. It prints noise_delta_db (model less transistors),
dr_0db_db from the model, the fitted parameters and the model's gain at each
code, and exits non-zero when a run fails or a result is missing or unread.

3. Results
==========

The table gives the bench's figures at the four sign-off corners, from
the sign-off run of the clean-clone CI run of commit a85f7e2 (started
2026-12-25),
with gm_core extracted, at the 10 kHz lowpass setting. "Model" figures are the
model's and "transistors" figures are .noise of the whole IP in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_1v62
   * - noise, model (uVrms)
     - 84.39
     - 62.75
     - 97.22
     - 85.57
   * - noise, transistors (uVrms)
     - 85.26
     - 63.36
     - 98.15
     - 86.48
   * - noise_delta_db (limit ±1.5)
     - −0.088
     - −0.084
     - −0.082
     - −0.092
   * - dr_0db_db, model (stretch, at least 58)
     - 49.09
     - 51.64
     - 47.55
     - 48.95
   * - dynamic range, transistors (dB)
     - 49.07
     - 51.62
     - 47.51
     - 48.90
   * - core slice I_tail (nA)
     - 210.7
     - 165.4
     - 250.8
     - 246.9
   * - core slice V_L (V) and β
     - 0.717, 2.378
     - 0.481, 2.376
     - 0.915, 2.375
     - 0.658, 2.273
   * - core slice N
     - 4.81
     - 4.14
     - 5.03
     - 5.13
   * - follower V_L (V) and N
     - 0.768, 5.73
     - 0.501, 4.91
     - 1.012, 6.06
     - 0.867, 6.21
   * - core's current into vbp (nA)
     - −0.0006
     - −0.0008
     - −0.0010
     - −0.0012
   * - f_LP and f_HP, model
     - 10.19 kHz, 9.64 Hz
     - 10.27 kHz, 7.50 Hz
     - 11.01 kHz, 15.02 Hz
     - 10.18 kHz, 8.79 Hz
   * - gain error at 1 kHz, model, every code (dB)
     - −0.023
     - −0.025
     - −0.012
     - −0.024
   * - slice g_m spread σ (%)
     - 0.92
     - 1.10
     - 0.79
     - 0.79
   * - gain-error σ, codes 0 to 3, model (dB)
     - 0.113, 0.097, 0.089, 0.084
     - 0.135, 0.117, 0.107, 0.101
     - 0.097, 0.084, 0.077, 0.073
     - 0.098, 0.085, 0.077, 0.073
   * - CPU time of the model bench (s)
     - 85
     - 89
     - 110
     - 128

The CPU time is the bench's own figure cpu_s, with one other run at once
(the run was pinned to two cores).
The core's current into vbp is the net DC current of gm_core's vbp port at
code 3; with the long switches it is junction current, against 21.95 nA at
ff_hot with the short ones.

At tt the file times of the run folder of the clean-clone run of commit
0926f7c (eight runs at once, before the trim sinks were degenerated) put
about 11 s in the core's block
run, 32 s in G3's at the 10 kHz setting and 37 s in the three lower
settings', 24 s in the servo, trim and switch runs, 27 s in the 20 mismatch
draws and 52 s in the two .noise runs of the whole IP. The dynamic range
misses the stretch row by 6.4 to 10.5 dB, and the transistors agree with the
model within 0.05 dB, so the miss is the design's and not the model's. At
code 0 the output noise over 10 Hz to 100 kHz is shared by G3p and G3n (39 %
at tt), G1 and G2 (34 %), cm_sense (10 %), the load fingers (8 %), G5 and
its loads (6 %) and G4 (2 %), so no single block closes the gap.

The THD table is from eurygain/model_tables.py on the model bench's fits at
tt, ss_cold and ff_hot from the sign-off run of Section 3, the step that
``make model_thd`` runs on its own model runs, at code 0 and 1 kHz. The
G1 column is the slice's own output current for the same input.

.. list-table::
   :header-rows: 1

   * - Input
     - tt, channel and G1
     - ss_cold, channel and G1
     - ff_hot, channel and G1
   * - 100 mVpp
     - −97.7, −80.9 dB
     - −90.6, −74.1 dB
     - −103.8, −85.2 dB
   * - 400 mVpp
     - −74.9, −58.1 dB
     - −69.5, −52.9 dB
     - −80.4, −61.9 dB
   * - 800 mVpp
     - −67.5, −50.8 dB
     - −66.5, −53.7 dB
     - −71.0, −52.5 dB

At code 0 G1 and G2 are equal slices, so their odd terms cancel except where
C_A makes G2 lag G1. What remains is well below the transistors' figure at
400 mVpp (tran0 in the sign-off run, core extracted: −68.8 dB at tt and
−60.3 dB at ss_cold). The model holds neither the 2 kHz common mode of G2's
wells, which the design review names as a source of third harmonic (R12),
nor the well's nonlinear κ (the paper, Section 5.2).
doc/model_thd.png and doc/model_noise_density.png are drawn from these two
tables by scripts/plot_model.py (``make model_plots`` makes them from its own
model runs).

The input-referred noise of the model at each code is from
eurygain/model_tables.py on the same fits, the step of ``make
model_noise_density``. The table gives the density at 1 kHz
and the noise over 100 Hz to 10 kHz.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 4206 nV/√Hz, 412.8 uVrms
     - 3142 nV/√Hz, 307.6 uVrms
     - 4844 nV/√Hz, 475.3 uVrms
   * - 1
     - 2345 nV/√Hz, 229.8 uVrms
     - 1750 nV/√Hz, 171.0 uVrms
     - 2701 nV/√Hz, 264.6 uVrms
   * - 2
     - 1384 nV/√Hz, 135.3 uVrms
     - 1032 nV/√Hz, 100.6 uVrms
     - 1593 nV/√Hz, 155.8 uVrms
   * - 3
     - 865 nV/√Hz, 84.4 uVrms
     - 645 nV/√Hz, 62.7 uVrms
     - 996 nV/√Hz, 97.2 uVrms

4. Agreement with the transistors
=================================

The bench's noise_delta_db was brought to its present figures in four
attempts. The table lists each attempt, the figure it gave and the cause of the
difference that it removed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - noise_delta_db
     - Cause removed
   * - trim from cm_sense on held amp and amp_n
     - −0.20 at tt
     - The held nodes left the trim at 17.5 nA, while in the channel it also
       sinks the load fingers' excess, 31.7 to 47.0 nA at tt. cm_sense read
       1.7 % of the code-3 noise, against 3.7 % in a per-device breakdown of
       .noise on the schematic.
   * - trim at each code's current
     - −0.08 at tt, −0.07 at ss_cold, −0.80 at ff_hot, −0.10 at ss_hot_1v62
     - The block runs' bias cells lacked the core's leakage into vbp, which
       lowers every current by a fifth at ff_hot
       (doc/notes/bias_line_leakage.md).
   * - core's load on every block run's bias lines, both codes' bias cells
       on one ibias source
     - −0.19 at ff_hot
     - Each bias cell had half of ibias, so the core's load was taken at the
       wrong vbp (19.1 nA against 21.9 nA).
   * - core's load, a reference for each bias cell
     - −0.075, −0.067, −0.086, −0.077
     - (present)

What remains, −0.08 to −0.09 dB at every corner, is of the size of the
difference between the extracted core and its schematic in the noise bench
(85.45 against 84.9 uVrms at tt, doc/design_review.rst, Section 5), since the slices of the block runs are
wlr_ota's schematic while the channel's core is extracted.

5. Lowpass setting
==================

The lowpass setting (lp, bits 4:3 of the control register) divides the
tail current of G3p and G3n in the bias cell and changes no other block. The
model therefore holds one follower for each setting, each fitted from its
own block run at the corner. In the runs follower_lp1 to follower_lp3 the
bias cell's lp1, lp2 and lp3 pins are tied to vdd as the register's
thermometer code drives them (lp1 for lp ≥ 1, lp2 for lp ≥ 2, lp3 for
lp = 3), and vb3 is checked beside vbp on every operating point. Every other
parameter, and every node capacitance, is the reset setting's. The gain,
edges, noise and dynamic range of the channel take the setting as an
argument, and a setting outside 0 to 3 is refused.

The follower's fit does not scale with its tail current, so every setting
has a full block run rather than a scaled operating point. From lp = 0 to
lp = 3 at tt the tail falls by a factor of 11.6 but g_m only by 9.3, because
V_L falls from 0.753 to 0.624 V as κ rises from 0.782 to 0.797. The 1/f
coefficient falls about as the square of the tail. The slice's internal lag
grows about as 1/g_m, so its g(s) is fitted up to 100 kHz / 2^lp. Fitted up
to 100 kHz, the lp = 3 ac of every run in the table below gives a negative
lag. Settings 1 to 3 sweep the transfer in 20 mV steps instead of 5 mV,
because every point of a block run's dc sweep takes gmin stepping at
ss_cold (note "Follower block runs at the lowpass settings").

The edges are found against the gain at a tenth of the setting's nominal
edge (1 kHz, 500 Hz, 250 Hz and 125 Hz), and the dynamic range takes its
400 mVpp signal through the gain at the same frequency. The input-referred
noise at code 3 includes the noise bench's 1 kΩ source resistors, as
noise_model_uvrms does, and is integrated over 100 Hz to 10 kHz (the band of
the model_noise row) and over 100 Hz to the setting's nominal edge. The
dynamic range at code 0 integrates the output noise over 10 Hz to 100 kHz
at every setting, the band of dr_0db_db. The model_dr row stays at lp = 0,
and no row is judged on the other settings. At lp = 0 the figures equal
flp_hz, noise_model_uvrms and dr_0db_db of the same run.

The table gives the figures that the bench prints for each setting
(model_lp_edge_hz_lpN, model_lp_edge_ratio_lpN, follower_tail_na_lpN,
follower_gm_ns_lpN, follower_vl_v_lpN, follower_n_lpN,
model_lp_noise_uvrms_lpN, model_lp_noise_edge_uvrms_lpN and
model_dr_db_lpN, and the follower figures without a suffix at lp = 0),
listed for lp = 0, 1, 2 and 3 in each cell. They are from the model bench
of the sign-off run of Section 3, with gm_core extracted. Every figure is
the model's.

.. list-table::
   :header-rows: 1

   * - Figure, lp = 0 to 3
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_1v62
   * - lowpass edge, model (kHz)
     - 10.193, 4.780, 2.564, 1.259
     - 10.267, 4.581, 2.395, 1.146
     - 11.007, 5.309, 2.878, 1.422
     - 10.184, 4.932, 2.658, 1.297
   * - edge over nominal, model
     - 1.019, 0.956, 1.026, 1.007
     - 1.027, 0.916, 0.958, 0.916
     - 1.101, 1.062, 1.151, 1.138
     - 1.018, 0.986, 1.063, 1.038
   * - G3 tail, model fit (nA)
     - 372.0, 130.2, 63.8, 29.3
     - 271.7, 93.3, 45.9, 21.0
     - 463.8, 164.2, 80.5, 36.9
     - 442.4, 156.5, 76.4, 35.0
   * - G3 g_m, model fit (nS)
     - 306.0, 119.5, 62.2, 30.4
     - 325.4, 122.3, 62.6, 29.9
     - 304.6, 122.2, 64.1, 31.3
     - 335.8, 135.3, 70.6, 34.2
   * - G3 V_L, model fit (V)
     - 0.768, 0.689, 0.657, 0.626
     - 0.501, 0.469, 0.461, 0.454
     - 1.012, 0.874, 0.819, 0.777
     - 0.867, 0.749, 0.702, 0.668
   * - G3 N, model fit
     - 5.73, 6.04, 6.18, 6.14
     - 4.91, 5.49, 5.77, 5.77
     - 6.06, 6.23, 6.32, 6.30
     - 6.21, 6.34, 6.40, 6.36
   * - input noise, code 3, 100 Hz to 10 kHz, model (uVrms)
     - 84.4, 91.1, 100.4, 119.4
     - 62.8, 68.8, 77.6, 96.6
     - 97.2, 104.0, 113.5, 132.9
     - 85.6, 91.7, 100.4, 118.7
   * - input noise, code 3, 100 Hz to the nominal edge, model (uVrms)
     - 84.4, 64.5, 50.1, 40.6
     - 62.8, 48.7, 38.6, 32.3
     - 97.2, 73.7, 56.8, 45.7
     - 85.6, 64.9, 50.0, 40.4
   * - dynamic range, code 0, 10 Hz to 100 kHz, model (dB)
     - 49.09, 50.59, 51.53, 52.40
     - 51.64, 53.04, 53.83, 54.52
     - 47.55, 49.11, 50.12, 51.01
     - 48.95, 50.49, 51.50, 52.38

At tt and ss_cold lp = 1 sits lowest against its nominal edge, at 0.45 to
0.48 of the lp = 0 edge rather than 0.5, because the gain-stage pole still
pulls it. Over 100 Hz to 10 kHz the input noise rises as the setting falls,
because G3's noise referred to the input grows about as 1/g_m; G3p and G3n
carry 12 % of it at lp = 0 at tt (the noise shares of the same run, which
the bench prints for lp = 0 only). Within each setting's own band the input
noise falls, and the dynamic range improves by 2.9 to 3.5 dB from lp = 0 to
lp = 3 without reaching the stretch row's 58 dB.

The three lower settings' block runs took 37 s of the 185 s that the bench
ran at tt (file times in the clean-clone run of commit 0926f7c, eight runs
at once).

6. Limits
=========

- The slices are fitted on wlr_ota's schematic. The extracted core draws W as
  two fingers, GM as two 16/8 fingers and each resistor as four segments, so
  its g_m, noise and mismatch differ slightly from the fit.
- Each noise current is white plus 1/f. The slices' internal lag shapes part
  of their noise from some tens of kHz up (in the tt run's core block, the
  slice's N reads 4.86 at 6.3 kHz and 4.66 at 40 kHz), and the model counts that part at its
  low-frequency level.
- The follower's own capacitance on its output is taken as its well plus two
  cascode drains, not measured.
- Distortion is only that of Eq. 19 through the three nodes. Common-mode
  effects, the well's κ nonlinearity and the servo's drift are absent.
- Mismatch sets the gain errors only through each slice's g_m. cm_sense's
  offset and the loads' mismatch are not in it.
- The lowpass setting enters only through G3. The follower's well
  capacitance is taken at lp = 0 for every setting (the tt run of Section 5
  fits 83.4 fF at lp = 0 and 78.8 fF at lp = 3), and the edge trim (lp_trim)
  is held at 0.

7. Use
======

``signoff sim signoff/eurygain.toml model --corner tt --out DIR -j 1`` runs
the bench at one corner, prints the table of lowpass settings beside the
noise shares, and leaves model_parameters.json, with the follower of every
setting, in its run folder. The output folder is emptied first, so each
corner run alone needs its own.
``make model_thd`` and ``make model_noise_density`` run it at tt, ss_cold and
ff_hot into build/model/sim and write build/model/thd.csv and
build/model/noise_density.csv.
