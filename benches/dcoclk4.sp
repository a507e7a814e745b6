Avdyn dcoclk4: the segment clocks at four slices' CLK pins, against an sg13g2_inv_4 on the same input

* Take the cells from the netlists. signoff drops these copies once the cells are in the library.
.include build/extracted/avd_dcoseg8.spice
.include build/extracted/avd_dcoclk4.spice

* PC is an ideal ramp, 0 to 100 %, about as steep as the control's own PC at tt
.param edge=100p

* Metal2 on each segment clock: about 25 um beside other wires
.param c_clk=14f

* Every segment runs dynamic for one PC low and one PC high. Then D0 and D1 fall while PC is high, so that
* segments 0 and 1 turn static, and CLK0 and CLK1 must stay high through the next PC low.
.param t_fall1=1n t_rise1=3n t_static=5n t_fall2=6n t_rise2=8n t_end=9n

.csparam supply={vdd} half={vdd/2} slew_low={0.2*vdd} slew_high={0.8*vdd}
.csparam t_fall1={t_fall1} t_rise1={t_rise1} t_fall2={t_fall2} t_rise2={t_rise2} t_end={t_end}

Vclk vclk 0 {vdd}
Vref vref 0 {vdd}
Vseg vseg 0 {vdd}

Vpc pc 0 pwl(0 {vdd} {t_fall1} {vdd} {t_fall1+edge} 0 {t_rise1} 0 {t_rise1+edge} {vdd}
+ {t_fall2} {vdd} {t_fall2+edge} 0 {t_rise2} 0 {t_rise2+edge} {vdd})
Vlow dlow 0 pwl(0 {vdd} {t_static} {vdd} {t_static+edge} 0)
Vhigh dhigh 0 {vdd}

* Chain input of the slices, the complement of PC, so that each slice evaluates while PC is high
Vr r 0 pwl(0 0 {t_fall1} 0 {t_fall1+edge} {vdd} {t_rise1+edge} {vdd} {t_rise1+2*edge} 0
+ {t_fall2} 0 {t_fall2+edge} {vdd} {t_rise2+edge} {vdd} {t_rise2+2*edge} 0)

* Segment clocks under test
xdut clk0 clk1 clk2 clk3 pc dlow dlow dhigh dhigh vclk 0 avd_dcoclk4
Cclk0 clk0 0 {c_clk}
Cclk1 clk1 0 {c_clk}
Cclk2 clk2 0 {c_clk}
Cclk3 clk3 0 {c_clk}
xs0 out0 r vseg clk0 vseg 0 avd_dcoseg8
xs1 out1 r vseg clk1 vseg 0 avd_dcoseg8
xs2 out2 r vseg clk2 vseg 0 avd_dcoseg8
xs3 out3 r vseg clk3 vseg 0 avd_dcoseg8

* Reference driver: an sg13g2_inv_4 whose input follows the inner node that drives CLK0, with the same load
Bcopy ref_in 0 v=v(xdut.y0)
xref ref ref_in vref 0 sg13g2_inv_4
Cref ref 0 {c_clk}
xsref outref r vseg ref vseg 0 avd_dcoseg8

.control
set num_threads=1

* Bound the transient by a count of time points, so that a crawling run fails instead of hanging
stop after 100000
tran 1p $&t_end 0 5p
if length(time) >= 100000
  echo "Error: the transient reached the bound of 100000 time points"
  quit 3
end

echo "supply = $&supply" > dcoclk4.meas

* Each clock and the reference at the PC fall (pre-charge) and the PC rise (evaluation): the 50 % time,
* the 80 to 20 % or 20 to 80 % edge, and the slice's clkb crossing 50 % behind it
meas tran fall_t_pc when v(pc)=$&half fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran rise_t_pc when v(pc)=$&half rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
foreach k 0 1 2 3
  meas tran fall_t_clk$k when v(clk$k)=$&half fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
  meas tran fall_high_clk$k when v(clk$k)=$&slew_high fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
  meas tran fall_low_clk$k when v(clk$k)=$&slew_low fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
  meas tran fall_t_clkb$k when v(xs{$k}.clkb)=$&half rise=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
  meas tran rise_t_clk$k when v(clk$k)=$&half rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
  meas tran rise_low_clk$k when v(clk$k)=$&slew_low rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
  meas tran rise_high_clk$k when v(clk$k)=$&slew_high rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
  meas tran rise_t_clkb$k when v(xs{$k}.clkb)=$&half fall=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
end
meas tran fall_t_ref when v(ref)=$&half fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran fall_high_ref when v(ref)=$&slew_high fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran fall_low_ref when v(ref)=$&slew_low fall=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran fall_t_clkbref when v(xsref.clkb)=$&half rise=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran rise_t_ref when v(ref)=$&half rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
meas tran rise_low_ref when v(ref)=$&slew_low rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
meas tran rise_high_ref when v(ref)=$&slew_high rise=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
meas tran rise_t_clkbref when v(xsref.clkb)=$&half fall=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas

* Input edge of the drivers, the same for CLK0 and the reference
meas tran fall_low_in when v(ref_in)=$&slew_low rise=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran fall_high_in when v(ref_in)=$&slew_high rise=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran rise_high_in when v(ref_in)=$&slew_high fall=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas
meas tran rise_low_in when v(ref_in)=$&slew_low fall=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas

meas tran fall_t_in when v(ref_in)=$&half rise=1 from=$&t_fall1 to=$&t_rise1 >> dcoclk4.meas
meas tran rise_t_in when v(ref_in)=$&half fall=1 from=$&t_rise1 to=$&t_fall2 >> dcoclk4.meas

* Static segments: after D0 and D1 fell, CLK0 and CLK1 stay high through the PC low, CLK2 and CLK3 fall
foreach k 0 1 2 3
  meas tran static_v_clk$k find v(clk$k) at=$&t_rise2 >> dcoclk4.meas
end
.endc

.end
