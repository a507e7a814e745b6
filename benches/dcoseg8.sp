Avdyn dcoseg8: one DCO slice between a driver slice and a load slice

* Take the slice from the extracted netlists. signoff drops this copy once avd_dcoseg8 is a library cell.
.include build/extracted/avd_dcoseg8.spice

* Set the edges of the ideal sources, 0 to 100 %
.param edge=50p

* Move the chain input in static mode: down, which evaluates both slices, then up, which takes the slow
* edge through both. Each phase is sized for two slices of slow stages at ss.
.param t_fall=1n t_rise=4n t_dynamic=12n

* Run three dynamic cycles of 4 ns, half evaluation and half pre-charge. The first pre-charge starts from
* the static idle state, and the two after it each follow a full evaluation.
.param period=4n
.param t_eval1={t_dynamic+period/2} t_pre1={t_dynamic+period}
.param t_eval2={t_pre1+period/2} t_pre2={t_pre1+period} t_end={t_pre1+1.5*period}

* Drop the chain input once evaluation has begun, so that the driver's clock inverter has switched
.param lag=250p

* Pass levels and times to the control section
.csparam supply={vdd} half={vdd/2} low={0.1*vdd} high={0.9*vdd} slew_low={0.2*vdd} slew_high={0.8*vdd}
.csparam t_fall={t_fall} t_rise={t_rise} t_dynamic={t_dynamic}
.csparam t_eval1={t_eval1} t_pre1={t_pre1} t_eval2={t_eval2} t_pre2={t_pre2} t_end={t_end}

* Supplies of the measured slice, the driver and load slices, and the clock drivers
Vseg vseg 0 {vdd}
Vaux vaux 0 {vdd}
Vclk vclk 0 {vdd}

* Chain input of the driver slice, and the enable, held high
Vsrc src 0 dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_fall+edge} 0 {t_rise} 0 {t_rise+edge} {vdd}
+ {t_eval1+lag} {vdd} {t_eval1+lag+edge} 0 {t_pre1} 0 {t_pre1+edge} {vdd}
+ {t_eval2+lag} {vdd} {t_eval2+lag+edge} 0 {t_pre2} 0 {t_pre2+edge} {vdd})
Ven en 0 {vdd}

* Segment clock, high for evaluation and static mode. Each kit inverter inverts ckn, and the measured
* slice has its own, so that the other slices do not slow its CLK edge. The measured slice's CLK comes from
* an sg13g2_inv_4, the least drive that avd_dcoctl must give each segment clock (CLK takes about 11 fF).
Vckn ckn 0 dc 0 pwl(0 0 {t_dynamic} 0 {t_dynamic+edge} {vdd}
+ {t_eval1} {vdd} {t_eval1+edge} 0 {t_pre1} 0 {t_pre1+edge} {vdd}
+ {t_eval2} {vdd} {t_eval2+edge} 0 {t_pre2} 0 {t_pre2+edge} {vdd})
xclock clk ckn vclk 0 sg13g2_inv_4
xclock_aux clk_aux ckn vclk 0 sg13g2_inv_2

* Driver slice, measured slice, and the load slice on its OUT
xdriver in src en clk_aux vaux 0 avd_dcoseg8
xdut out in en clk vseg 0 avd_dcoseg8
xload tail out en clk_aux vaux 0 avd_dcoseg8

.control
set num_threads=1

* Bound the transient by a count of time points, so that a crawling run fails instead of hanging.
* It takes 4,464 points at tt and at ss on the schematic, set by the 5 ps step limit.
stop after 100000
tran 1p $&t_end 0 5p
if length(time) >= 100000
  echo "Error: the transient reached the bound of 100000 time points"
  quit 3
end

echo "supply = $&supply" > dcoseg8.meas

* Time the static evaluating edge: IN falls, odd nodes rise, even nodes and OUT fall
meas tran fast_t_in when v(in)=$&half fall=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas
meas tran fast_in_low when v(in)=$&slew_low fall=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas
meas tran fast_in_high when v(in)=$&slew_high fall=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas
foreach k 1 3 5 7
  meas tran fast_t$k when v(xdut.y$k)=$&half rise=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas
end
foreach k 2 4 6
  meas tran fast_t$k when v(xdut.y$k)=$&half fall=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas
end
meas tran fast_t_out when v(out)=$&half fall=1 from=$&t_fall to=$&t_rise >> dcoseg8.meas

* Time the static idle edge: IN rises, odd nodes fall, even nodes and OUT rise
meas tran slow_t_in when v(in)=$&half rise=1 from=$&t_rise to=$&t_dynamic >> dcoseg8.meas
foreach k 1 3 5 7
  meas tran slow_t$k when v(xdut.y$k)=$&half fall=1 from=$&t_rise to=$&t_dynamic >> dcoseg8.meas
end
foreach k 2 4 6
  meas tran slow_t$k when v(xdut.y$k)=$&half rise=1 from=$&t_rise to=$&t_dynamic >> dcoseg8.meas
end
meas tran slow_t_out when v(out)=$&half rise=1 from=$&t_rise to=$&t_dynamic >> dcoseg8.meas

* Take every level at the end of each static phase
foreach k 1 2 3 4 5 6 7
  meas tran fast_v$k find v(xdut.y$k) at=$&t_rise >> dcoseg8.meas
  meas tran slow_v$k find v(xdut.y$k) at=$&t_dynamic >> dcoseg8.meas
end
meas tran fast_v_out find v(out) at=$&t_rise >> dcoseg8.meas
meas tran slow_v_out find v(out) at=$&t_dynamic >> dcoseg8.meas

* Measure both dynamic cycles alike: the clock edges at CLK and clkb, the evaluation, the levels it
* leaves, each node's return to within 10 % of its idle level, and the levels at the end of pre-charge.
* CLK falls from 80 % to 20 % in clk_high to clk_low.
meas tran eval1_t_clk when v(clk)=$&half rise=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
meas tran eval1_t_clkb when v(xdut.clkb)=$&half fall=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
meas tran eval1_t_in when v(in)=$&half fall=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
foreach k 1 3 5 7
  meas tran eval1_t$k when v(xdut.y$k)=$&half rise=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
  meas tran pre1_t$k when v(xdut.y$k)=$&low fall=last from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
end
foreach k 2 4 6
  meas tran eval1_t$k when v(xdut.y$k)=$&half fall=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
  meas tran pre1_t$k when v(xdut.y$k)=$&high rise=last from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
end
meas tran eval1_t_out when v(out)=$&half fall=1 from=$&t_eval1 to=$&t_pre1 >> dcoseg8.meas
meas tran pre1_t_out when v(out)=$&high rise=last from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
meas tran pre1_t_clk when v(clk)=$&half fall=1 from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
meas tran pre1_t_clkb when v(xdut.clkb)=$&half rise=1 from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
meas tran pre1_clk_high when v(clk)=$&slew_high fall=1 from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
meas tran pre1_clk_low when v(clk)=$&slew_low fall=1 from=$&t_pre1 to=$&t_eval2 >> dcoseg8.meas
foreach k 1 2 3 4 5 6 7
  meas tran eval1_v$k find v(xdut.y$k) at=$&t_pre1 >> dcoseg8.meas
  meas tran pre1_v$k find v(xdut.y$k) at=$&t_eval2 >> dcoseg8.meas
end
meas tran eval1_v_out find v(out) at=$&t_pre1 >> dcoseg8.meas
meas tran pre1_v_out find v(out) at=$&t_eval2 >> dcoseg8.meas

meas tran eval2_t_clk when v(clk)=$&half rise=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
meas tran eval2_t_clkb when v(xdut.clkb)=$&half fall=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
meas tran eval2_t_in when v(in)=$&half fall=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
foreach k 1 3 5 7
  meas tran eval2_t$k when v(xdut.y$k)=$&half rise=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
  meas tran pre2_t$k when v(xdut.y$k)=$&low fall=last from=$&t_pre2 to=$&t_end >> dcoseg8.meas
end
foreach k 2 4 6
  meas tran eval2_t$k when v(xdut.y$k)=$&half fall=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
  meas tran pre2_t$k when v(xdut.y$k)=$&high rise=last from=$&t_pre2 to=$&t_end >> dcoseg8.meas
end
meas tran eval2_t_out when v(out)=$&half fall=1 from=$&t_eval2 to=$&t_pre2 >> dcoseg8.meas
meas tran pre2_t_out when v(out)=$&high rise=last from=$&t_pre2 to=$&t_end >> dcoseg8.meas
meas tran pre2_t_clk when v(clk)=$&half fall=1 from=$&t_pre2 to=$&t_end >> dcoseg8.meas
meas tran pre2_t_clkb when v(xdut.clkb)=$&half rise=1 from=$&t_pre2 to=$&t_end >> dcoseg8.meas
meas tran pre2_clk_high when v(clk)=$&slew_high fall=1 from=$&t_pre2 to=$&t_end >> dcoseg8.meas
meas tran pre2_clk_low when v(clk)=$&slew_low fall=1 from=$&t_pre2 to=$&t_end >> dcoseg8.meas
foreach k 1 2 3 4 5 6 7
  meas tran eval2_v$k find v(xdut.y$k) at=$&t_pre2 >> dcoseg8.meas
  meas tran pre2_v$k find v(xdut.y$k) at=$&t_end >> dcoseg8.meas
end
meas tran eval2_v_out find v(out) at=$&t_pre2 >> dcoseg8.meas
meas tran pre2_v_out find v(out) at=$&t_end >> dcoseg8.meas
.endc

.end
