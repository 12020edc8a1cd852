* ----------------------------------------------------------------------
* race.sp  Race through two flip-flops back to back, as a share of VDD
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------

Vvdd   vdd  0 {vdd}

* The three clocks rise through VDD/2 at 5 ns and every 20 ns after, in
* 0.02, 0.3 and 3.0 ns from 20 % to 80 %, the constraint tables' slews. The
* data changes at 40 and 80 ns, 2.5 ns clear of the slowest clock ramps.
Vclk_0p02 clk_0p02 0 pwl(0 0 4.98333n 0 5.01667n {vdd} 14.9833n {vdd} 15.0167n 0 20n 0) r=0
Vclk_0p3  clk_0p3  0 pwl(0 0 4.75n 0 5.25n {vdd} 14.75n {vdd} 15.25n 0 20n 0) r=0
Vclk_3p0  clk_3p0  0 pwl(0 0 2.5n 0 7.5n {vdd} 12.5n {vdd} 17.5n 0 20n 0) r=0
Vdata     data     0 pwl(0 0 39.9n 0 40.1n {vdd} 79.9n {vdd} 80.1n 0)

* ----------------------------------------------------------------------
* Pairs
* ----------------------------------------------------------------------

* The edges at 5 and 25 ns store 0 in both flip-flops of a pair. The edge
* at 45 ns launches a rising output into a receiver that holds 0, the
* edge at 65 ns stores 1 in the receiver, and the edge at 85 ns launches a
* falling output into it. The SEL launchers take the data on D0 with S and
* D1 low. Each launching Q drives its receiver's pin alone, so that it
* moves as early as it can, and each receiving Q is left unloaded.

* clock slew 0.02 ns
Xlaunch_dff_0p02 data         clk_0p02 mid_dff_0p02 vdd 0 idsel_dff_1
Xcatch_dff_0p02  mid_dff_0p02 clk_0p02 q_dff_0p02   vdd 0 idsel_dff_1
Xlaunch_d0_0p02  data         0            0            clk_0p02 mid_d0_0p02  vdd 0 idsel_selff2_1
Xlaunch_d1_0p02  data         0            0            clk_0p02 mid_d1_0p02  vdd 0 idsel_selff2_1
Xlaunch_s_0p02   data         0            0            clk_0p02 mid_s_0p02   vdd 0 idsel_selff2_1
Xcatch_d0_0p02   mid_d0_0p02  0            0            clk_0p02 q_d0_0p02    vdd 0 idsel_selff2_1
Xcatch_d1_0p02   0            mid_d1_0p02  vdd          clk_0p02 q_d1_0p02    vdd 0 idsel_selff2_1
Xcatch_s_0p02    0            vdd          mid_s_0p02   clk_0p02 q_s_0p02     vdd 0 idsel_selff2_1

* clock slew 0.3 ns
Xlaunch_dff_0p3  data         clk_0p3  mid_dff_0p3  vdd 0 idsel_dff_1
Xcatch_dff_0p3   mid_dff_0p3  clk_0p3  q_dff_0p3    vdd 0 idsel_dff_1
Xlaunch_d0_0p3   data         0            0            clk_0p3  mid_d0_0p3   vdd 0 idsel_selff2_1
Xlaunch_d1_0p3   data         0            0            clk_0p3  mid_d1_0p3   vdd 0 idsel_selff2_1
Xlaunch_s_0p3    data         0            0            clk_0p3  mid_s_0p3    vdd 0 idsel_selff2_1
Xcatch_d0_0p3    mid_d0_0p3   0            0            clk_0p3  q_d0_0p3     vdd 0 idsel_selff2_1
Xcatch_d1_0p3    0            mid_d1_0p3   vdd          clk_0p3  q_d1_0p3     vdd 0 idsel_selff2_1
Xcatch_s_0p3     0            vdd          mid_s_0p3    clk_0p3  q_s_0p3      vdd 0 idsel_selff2_1

* clock slew 3.0 ns
Xlaunch_dff_3p0  data         clk_3p0  mid_dff_3p0  vdd 0 idsel_dff_1
Xcatch_dff_3p0   mid_dff_3p0  clk_3p0  q_dff_3p0    vdd 0 idsel_dff_1
Xlaunch_d0_3p0   data         0            0            clk_3p0  mid_d0_3p0   vdd 0 idsel_selff2_1
Xlaunch_d1_3p0   data         0            0            clk_3p0  mid_d1_3p0   vdd 0 idsel_selff2_1
Xlaunch_s_3p0    data         0            0            clk_3p0  mid_s_3p0    vdd 0 idsel_selff2_1
Xcatch_d0_3p0    mid_d0_3p0   0            0            clk_3p0  q_d0_3p0     vdd 0 idsel_selff2_1
Xcatch_d1_3p0    0            mid_d1_3p0   vdd          clk_3p0  q_d1_3p0     vdd 0 idsel_selff2_1
Xcatch_s_3p0     0            vdd          mid_s_3p0    clk_3p0  q_s_3p0      vdd 0 idsel_selff2_1

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* A launching cycle runs from 2.5 ns before its edge, where the receiver
* still holds its stored level, to 2.5 ns before the next edge. The swing
* of the receiver's Q over that cycle bounds its move from the stored
* level.
.control
set num_threads=1

* A step of 1 ns let a receiver flip falsely on the 3.0 ns clock ramps and
* one of 0.5 ns stopped the transient, so the step is held to 50 ps. On the
* 3.0 ns copies at fast, steps of 10 to 200 ps gave swings within 3 mV.
tran 50p 102.6n 0 50p

* Taken at the end, so that a transient cut short prints no figure.
meas tran supply find v(vdd) at=102.5n

* idsel_dff_1 Q to D
meas tran swing_dff_0p02_rise pp v(q_dff_0p02) from=42.5n to=62.5n
meas tran swing_dff_0p02_fall pp v(q_dff_0p02) from=82.5n to=102.5n
meas tran swing_dff_0p3_rise  pp v(q_dff_0p3)  from=42.5n to=62.5n
meas tran swing_dff_0p3_fall  pp v(q_dff_0p3)  from=82.5n to=102.5n
meas tran swing_dff_3p0_rise  pp v(q_dff_3p0)  from=42.5n to=62.5n
meas tran swing_dff_3p0_fall  pp v(q_dff_3p0)  from=82.5n to=102.5n

* idsel_selff2_1 Q to D0, S low
meas tran swing_d0_0p02_rise pp v(q_d0_0p02) from=42.5n to=62.5n
meas tran swing_d0_0p02_fall pp v(q_d0_0p02) from=82.5n to=102.5n
meas tran swing_d0_0p3_rise  pp v(q_d0_0p3)  from=42.5n to=62.5n
meas tran swing_d0_0p3_fall  pp v(q_d0_0p3)  from=82.5n to=102.5n
meas tran swing_d0_3p0_rise  pp v(q_d0_3p0)  from=42.5n to=62.5n
meas tran swing_d0_3p0_fall  pp v(q_d0_3p0)  from=82.5n to=102.5n

* idsel_selff2_1 Q to D1, S high
meas tran swing_d1_0p02_rise pp v(q_d1_0p02) from=42.5n to=62.5n
meas tran swing_d1_0p02_fall pp v(q_d1_0p02) from=82.5n to=102.5n
meas tran swing_d1_0p3_rise  pp v(q_d1_0p3)  from=42.5n to=62.5n
meas tran swing_d1_0p3_fall  pp v(q_d1_0p3)  from=82.5n to=102.5n
meas tran swing_d1_3p0_rise  pp v(q_d1_3p0)  from=42.5n to=62.5n
meas tran swing_d1_3p0_fall  pp v(q_d1_3p0)  from=82.5n to=102.5n

* idsel_selff2_1 Q to S, with D0 low and D1 high
meas tran swing_s_0p02_rise pp v(q_s_0p02) from=42.5n to=62.5n
meas tran swing_s_0p02_fall pp v(q_s_0p02) from=82.5n to=102.5n
meas tran swing_s_0p3_rise  pp v(q_s_0p3)  from=42.5n to=62.5n
meas tran swing_s_0p3_fall  pp v(q_s_0p3)  from=82.5n to=102.5n
meas tran swing_s_3p0_rise  pp v(q_s_3p0)  from=42.5n to=62.5n
meas tran swing_s_3p0_fall  pp v(q_s_3p0)  from=82.5n to=102.5n

* greatest over slews and senses
let race_dff      = max(max(max(swing_dff_0p02_rise, swing_dff_0p02_fall), max(swing_dff_0p3_rise, swing_dff_0p3_fall)), max(swing_dff_3p0_rise, swing_dff_3p0_fall)) / supply
let race_selff_d0 = max(max(max(swing_d0_0p02_rise, swing_d0_0p02_fall), max(swing_d0_0p3_rise, swing_d0_0p3_fall)), max(swing_d0_3p0_rise, swing_d0_3p0_fall)) / supply
let race_selff_d1 = max(max(max(swing_d1_0p02_rise, swing_d1_0p02_fall), max(swing_d1_0p3_rise, swing_d1_0p3_fall)), max(swing_d1_3p0_rise, swing_d1_3p0_fall)) / supply
let race_selff_s  = max(max(max(swing_s_0p02_rise, swing_s_0p02_fall), max(swing_s_0p3_rise, swing_s_0p3_fall)), max(swing_s_3p0_rise, swing_s_3p0_fall)) / supply

* print, not echo: a vector that a failed measure never made prints
* nothing under its name, where echo would print the name alone.
print race_dff
print race_selff_d0
print race_selff_d1
print race_selff_s
.endc

.end
