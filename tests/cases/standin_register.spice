* ============================================================================
* standin_register.spice
* Ideal test register for the channel stand-ins
* ============================================================================

* Shifts sdi in on rising sclk while csn is low, MSB first, and copies the
* frame on rising csn. Any frame length is taken, and the last twelve bits
* sent are kept. Outputs are 0 or 1 V. Each control flop cN holds bit N of
* the register map (rtl/register_map.toml), which tests/test_register_map.py
* checks.

.subckt standin_register rst_n sclk csn sdi fast ovr1 ovr0 ovr_en bus1 bus0 short

* ---------------------------------------------------------------- pins to logic
apins  [rst_n sclk csn sdi] [drst dsclk dcsn dsdi] pin_in
areset drst dreset logic_not
aidle  dcsn dselect logic_not
ashift [dsclk dselect] dshift logic_and

* ---------------------------------------------------------------- shift register, the first bit in s11 after twelve clocks
as0    dsdi dshift NULL dreset s0  s0n  flop
as1    s0   dshift NULL dreset s1  s1n  flop
as2    s1   dshift NULL dreset s2  s2n  flop
as3    s2   dshift NULL dreset s3  s3n  flop
as4    s3   dshift NULL dreset s4  s4n  flop
as5    s4   dshift NULL dreset s5  s5n  flop
as6    s5   dshift NULL dreset s6  s6n  flop
as7    s6   dshift NULL dreset s7  s7n  flop
as8    s7   dshift NULL dreset s8  s8n  flop
as9    s8   dshift NULL dreset s9  s9n  flop
as10   s9   dshift NULL dreset s10 s10n flop
as11   s10  dshift NULL dreset s11 s11n flop

* ---------------------------------------------------------------- control register, the fields the stand-ins read
ac11   s11  dcsn NULL dreset c11 c11n flop
ac10   s10  dcsn NULL dreset c10 c10n flop
ac9    s9   dcsn NULL dreset c9  c9n  flop
ac8    s8   dcsn NULL dreset c8  c8n  flop
ac7    s7   dcsn NULL dreset c7  c7n  flop
ac6    s6   dcsn NULL dreset c6  c6n  flop
ac5    s5   dcsn NULL dreset c5  c5n  flop
aout   [c11 c10 c9 c8 c7 c6 c5] [fast ovr1 ovr0 ovr_en bus1 bus0 short] logic_out

.model pin_in    adc_bridge(in_low=0.9 in_high=0.9)
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model logic_not d_inverter
.model logic_and d_and
.model flop      d_dff

.ends standin_register
