# Linear range above the plan, input noise over the limit

## 1. Failure

The plan sized noise and the lowpass for V_L = 0.6 V. The slice bench measured the w = 0 linear range V_L = (2/3) I_tail / g_m at vdd − 0.6 V as 1.40 V at tt, 0.98 V at ss_cold and 1.39 V at ff_hot, with κ = 0.84 for the lvt well input and N = 6.7 (slice bench, `make slice`, schematic). Sizing the input and degeneration devices smaller or longer moved V_L by less than 10%, because the well's coupling (1 − κ ≈ 0.16) is set by the process at these well-to-gate voltages.

Input-referred noise scales with V_L², so the noise bench reads 152 uVrms at tt against 120 uVrms (schematic). G1 alone contributes about 140 uVrms: one slice's white density is 4.0 uV/√Hz at 10 kHz, and eight slices at 200 nA give 1.41 uV/√Hz over 9.9 kHz.

## 2. Fix applied

C_A (0.8 pF) and C_F (3.5 pF) were set from the measured V_L, which puts the lowpass edge near 10 kHz with a 1 uA G3 tail and keeps the supply current at 5.0 uA.

## 3. Open

Meeting 120 uVrms by current alone needs a unit near 400 nA, which puts G1 at 5.3 uA and the channel over its 6 uA limit. The row stays on the pending list with its figure.
