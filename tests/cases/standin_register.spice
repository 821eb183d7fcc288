* ============================================================================
* standin_register.spice
* Ideal test register for the channel stand-ins
* ============================================================================

* Shifts sdi in on rising sclk while csn is low, MSB first, and copies the
* frame on rising csn. Any frame length is taken. Outputs are 0 or 1 V.

.subckt standin_register rst_n sclk csn sdi fast ovr1 ovr0 ovr_en bus1 bus0 short

* ---------------------------------------------------------------- pins to logic
apins  [rst_n sclk csn sdi] [drst dsclk dcsn dsdi] pin_in
areset drst dreset logic_not
aidle  dcsn dselect logic_not
ashift [dsclk dselect] dshift logic_and

* ---------------------------------------------------------------- shift register, bit 7 in s7 after eight clocks
as0    dsdi dshift NULL dreset s0 s0n flop
as1    s0   dshift NULL dreset s1 s1n flop
as2    s1   dshift NULL dreset s2 s2n flop
as3    s2   dshift NULL dreset s3 s3n flop
as4    s3   dshift NULL dreset s4 s4n flop
as5    s4   dshift NULL dreset s5 s5n flop
as6    s5   dshift NULL dreset s6 s6n flop
as7    s6   dshift NULL dreset s7 s7n flop

* ---------------------------------------------------------------- control register
ac7    s7   dcsn NULL dreset c7 c7n flop
ac6    s6   dcsn NULL dreset c6 c6n flop
ac5    s5   dcsn NULL dreset c5 c5n flop
ac4    s4   dcsn NULL dreset c4 c4n flop
ac3    s3   dcsn NULL dreset c3 c3n flop
ac2    s2   dcsn NULL dreset c2 c2n flop
ac1    s1   dcsn NULL dreset c1 c1n flop
aout   [c7 c6 c5 c4 c3 c2 c1] [fast ovr1 ovr0 ovr_en bus1 bus0 short] logic_out

.model pin_in    adc_bridge(in_low=0.9 in_high=0.9)
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model logic_not d_inverter
.model logic_and d_and
.model flop      d_dff

.ends standin_register
