Avdyn gates: DML and kit NAND2/NOR2 chains

* Set the edges of the ideal sources, 0 to 100 %
.param edge=50p

* Move the chain input in static mode: up, down, and up again, which leaves the DML chain pre-charged
.param t_rise=1n t_fall=7n t_high=13n

* Run two dynamic cycles of 5 ns, half evaluation and half pre-charge, and measure the second
.param t_dynamic=19n period=5n
.param t_eval1={t_dynamic+period/2} t_pre1={t_dynamic+period}
.param t_eval2={t_pre1+period/2} t_pre2={t_pre1+period} t_end={t_pre1+1.5*period}

* Drop the input only once evaluation has begun, so that stage 1 does not fight
.param lag=250p

* Pass levels and times to the control section
.csparam supply={vdd} half={vdd/2} low={0.1*vdd} high={0.9*vdd}
.csparam t_rise={t_rise} t_fall={t_fall} t_high={t_high}
.csparam t_eval={t_eval2} t_pre={t_pre2} t_end={t_end}

* Supplies of the DML chain, the kit chain and the clock drivers
Vdml vdml 0 {vdd}
Vkit vkit 0 {vdd}
Vclk vclk 0 {vdd}

* Chain input, shared by both chains
Vin in 0 dc 0 pwl(0 0 {t_rise} 0 {t_rise+edge} {vdd} {t_fall} {vdd} {t_fall+edge} 0
+ {t_high} 0 {t_high+edge} {vdd}
+ {t_eval1+lag} {vdd} {t_eval1+lag+edge} 0 {t_pre1} 0 {t_pre1+edge} {vdd}
+ {t_eval2+lag} {vdd} {t_eval2+lag+edge} 0 {t_pre2} 0 {t_pre2+edge} {vdd})

* Clock drivers. phi feeds the NOR stages and phib the NAND stages, and phi high is static mode.
Vck ck 0 dc {vdd} pwl(0 {vdd} {t_dynamic} {vdd} {t_dynamic+edge} 0
+ {t_eval1} 0 {t_eval1+edge} {vdd} {t_pre1} {vdd} {t_pre1+edge} 0
+ {t_eval2} 0 {t_eval2+edge} {vdd} {t_pre2} {vdd} {t_pre2+edge} 0)
Vckb ckb 0 dc 0 pwl(0 0 {t_dynamic} 0 {t_dynamic+edge} {vdd}
+ {t_eval1} {vdd} {t_eval1+edge} 0 {t_pre1} 0 {t_pre1+edge} {vdd}
+ {t_eval2} {vdd} {t_eval2+edge} 0 {t_pre2} 0 {t_pre2+edge} {vdd})
xphi phi ckb vclk 0 sg13g2_inv_2
xphib phib ck vclk 0 sg13g2_inv_2

* DML chain: avd_nand2b_1 at odd stages and avd_nor2a_1 at even ones, with B tied to the stage's own rail
xd1 d1 in dvdd1 dck1 dvdd1 dvss1 avd_nand2b_1
xd2 d2 d1 dvss2 dck2 dvdd2 dvss2 avd_nor2a_1
xd3 d3 d2 dvdd3 dck3 dvdd3 dvss3 avd_nand2b_1
xd4 d4 d3 dvss4 dck4 dvdd4 dvss4 avd_nor2a_1
xd5 d5 d4 dvdd5 dck5 dvdd5 dvss5 avd_nand2b_1
xd6 d6 d5 dvss6 dck6 dvdd6 dvss6 avd_nor2a_1
xd7 d7 d6 dvdd7 dck7 dvdd7 dvss7 avd_nand2b_1
xd8 d8 d7 dvss8 dck8 dvdd8 dvss8 avd_nor2a_1
xd9 d9 d8 dvdd9 dck9 dvdd9 dvss9 avd_nand2b_1
xd10 d10 d9 dvss10 dck10 dvdd10 dvss10 avd_nor2a_1
xd11 d11 d10 dvdd11 dck11 dvdd11 dvss11 avd_nand2b_1
xd12 d12 d11 dvss12 dck12 dvdd12 dvss12 avd_nor2a_1
xd13 d13 d12 dvdd13 dck13 dvdd13 dvss13 avd_nand2b_1
xd14 d14 d13 dvss14 dck14 dvdd14 dvss14 avd_nor2a_1
xd15 d15 d14 dvdd15 dck15 dvdd15 dvss15 avd_nand2b_1
xd16 d16 d15 dvss16 dck16 dvdd16 dvss16 avd_nor2a_1
xd17 d17 d16 dvdd17 dck17 dvdd17 dvss17 avd_nand2b_1

* Meter every DML stage on VDD, VSS and CLK
vdd1 vdml dvdd1 0
vdd2 vdml dvdd2 0
vdd3 vdml dvdd3 0
vdd4 vdml dvdd4 0
vdd5 vdml dvdd5 0
vdd6 vdml dvdd6 0
vdd7 vdml dvdd7 0
vdd8 vdml dvdd8 0
vdd9 vdml dvdd9 0
vdd10 vdml dvdd10 0
vdd11 vdml dvdd11 0
vdd12 vdml dvdd12 0
vdd13 vdml dvdd13 0
vdd14 vdml dvdd14 0
vdd15 vdml dvdd15 0
vdd16 vdml dvdd16 0
vdd17 vdml dvdd17 0

vds1 dvss1 0 0
vds2 dvss2 0 0
vds3 dvss3 0 0
vds4 dvss4 0 0
vds5 dvss5 0 0
vds6 dvss6 0 0
vds7 dvss7 0 0
vds8 dvss8 0 0
vds9 dvss9 0 0
vds10 dvss10 0 0
vds11 dvss11 0 0
vds12 dvss12 0 0
vds13 dvss13 0 0
vds14 dvss14 0 0
vds15 dvss15 0 0
vds16 dvss16 0 0
vds17 dvss17 0 0

vdc1 phib dck1 0
vdc2 phi dck2 0
vdc3 phib dck3 0
vdc4 phi dck4 0
vdc5 phib dck5 0
vdc6 phi dck6 0
vdc7 phib dck7 0
vdc8 phi dck8 0
vdc9 phib dck9 0
vdc10 phi dck10 0
vdc11 phib dck11 0
vdc12 phi dck12 0
vdc13 phib dck13 0
vdc14 phi dck14 0
vdc15 phib dck15 0
vdc16 phi dck16 0
vdc17 phib dck17 0

* Kit chain: sg13g2_nand2_1 at odd stages and sg13g2_nor2_1 at even ones
xk1 k1 in kvdd1 kvdd1 0 sg13g2_nand2_1
xk2 k2 k1 0 kvdd2 0 sg13g2_nor2_1
xk3 k3 k2 kvdd3 kvdd3 0 sg13g2_nand2_1
xk4 k4 k3 0 kvdd4 0 sg13g2_nor2_1
xk5 k5 k4 kvdd5 kvdd5 0 sg13g2_nand2_1
xk6 k6 k5 0 kvdd6 0 sg13g2_nor2_1
xk7 k7 k6 kvdd7 kvdd7 0 sg13g2_nand2_1
xk8 k8 k7 0 kvdd8 0 sg13g2_nor2_1
xk9 k9 k8 kvdd9 kvdd9 0 sg13g2_nand2_1
xk10 k10 k9 0 kvdd10 0 sg13g2_nor2_1
xk11 k11 k10 kvdd11 kvdd11 0 sg13g2_nand2_1
xk12 k12 k11 0 kvdd12 0 sg13g2_nor2_1
xk13 k13 k12 kvdd13 kvdd13 0 sg13g2_nand2_1
xk14 k14 k13 0 kvdd14 0 sg13g2_nor2_1
xk15 k15 k14 kvdd15 kvdd15 0 sg13g2_nand2_1
xk16 k16 k15 0 kvdd16 0 sg13g2_nor2_1
xk17 k17 k16 kvdd17 kvdd17 0 sg13g2_nand2_1

* Meter every kit stage on VDD
vkd1 vkit kvdd1 0
vkd2 vkit kvdd2 0
vkd3 vkit kvdd3 0
vkd4 vkit kvdd4 0
vkd5 vkit kvdd5 0
vkd6 vkit kvdd6 0
vkd7 vkit kvdd7 0
vkd8 vkit kvdd8 0
vkd9 vkit kvdd9 0
vkd10 vkit kvdd10 0
vkd11 vkit kvdd11 0
vkd12 vkit kvdd12 0
vkd13 vkit kvdd13 0
vkd14 vkit kvdd14 0
vkd15 vkit kvdd15 0
vkd16 vkit kvdd16 0
vkd17 vkit kvdd17 0

.control
* Bound the transient by a count of time points, so that a crawling run fails instead of hanging.
* It takes 6,370 points at tt and at ss, set by the 5 ps step limit.
stop after 100000
tran 1p $&t_end 0 5p
if length(time) >= 100000
  echo "Error: the transient reached the bound of 100000 time points"
  quit 3
end

* Start the measure file with the supply
echo "supply = $&supply" > gates.meas

* Measure every stage on both static edges: 50 % crossing, settled level and VDD charge
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran dml_rise_t$k when v(d$k)=$&half cross=1 from=$&t_rise to=$&t_fall >> gates.meas
  meas tran dml_fall_t$k when v(d$k)=$&half cross=1 from=$&t_fall to=$&t_high >> gates.meas
  meas tran kit_rise_t$k when v(k$k)=$&half cross=1 from=$&t_rise to=$&t_fall >> gates.meas
  meas tran kit_fall_t$k when v(k$k)=$&half cross=1 from=$&t_fall to=$&t_high >> gates.meas
  meas tran dml_rise_v$k find v(d$k) at=$&t_fall >> gates.meas
  meas tran dml_fall_v$k find v(d$k) at=$&t_high >> gates.meas
  meas tran kit_rise_v$k find v(k$k) at=$&t_fall >> gates.meas
  meas tran kit_fall_v$k find v(k$k) at=$&t_high >> gates.meas
  meas tran dml_rise_q$k integ i(vdd$k) from=$&t_rise to=$&t_fall >> gates.meas
  meas tran dml_fall_q$k integ i(vdd$k) from=$&t_fall to=$&t_high >> gates.meas
  meas tran kit_rise_q$k integ i(vkd$k) from=$&t_rise to=$&t_fall >> gates.meas
  meas tran kit_fall_q$k integ i(vkd$k) from=$&t_fall to=$&t_high >> gates.meas
end

* Measure the second dynamic cycle: evaluation crossing, levels, and the VDD charge of the cycle
* and of the pre-charge
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran eval_t$k when v(d$k)=$&half cross=1 from=$&t_eval to=$&t_pre >> gates.meas
  meas tran eval_v$k find v(d$k) at=$&t_pre >> gates.meas
  meas tran pre_v$k find v(d$k) at=$&t_end >> gates.meas
  meas tran cycle_q$k integ i(vdd$k) from=$&t_eval to=$&t_end >> gates.meas
  meas tran pre_q$k integ i(vdd$k) from=$&t_pre to=$&t_end >> gates.meas
end

* Count the CLK charge while the driver holds CLK high, phi in evaluation and phib in pre-charge
foreach k 2 4 6 8 10 12 14 16
  meas tran clock_q$k integ i(vdc$k) from=$&t_eval to=$&t_pre >> gates.meas
end
foreach k 1 3 5 7 9 11 13 15 17
  meas tran clock_q$k integ i(vdc$k) from=$&t_pre to=$&t_end >> gates.meas
end

* Time the pre-charge fight: the CLK edge, the output back within 10 % of its idle rail, and the peak
* current in the network that fights the clocked device (pull-down of the NOR, pull-up of the NAND)
foreach k 2 4 6 8 10 12 14 16
  meas tran clock_t$k when v(dck$k)=$&half fall=1 from=$&t_pre to=$&t_end >> gates.meas
  meas tran idle_t$k when v(d$k)=$&high rise=1 from=$&t_pre to=$&t_end >> gates.meas
  meas tran fight_i$k max i(vds$k) from=$&t_pre to=$&t_end >> gates.meas
end
foreach k 1 3 5 7 9 11 13 15 17
  meas tran clock_t$k when v(dck$k)=$&half rise=1 from=$&t_pre to=$&t_end >> gates.meas
  meas tran idle_t$k when v(d$k)=$&low fall=1 from=$&t_pre to=$&t_end >> gates.meas
  meas tran fight_i$k max i(vdd$k) from=$&t_pre to=$&t_end >> gates.meas
end

* Dump the waveforms for the second-method check
set wr_singlescale
set wr_vecnames
set numdgt=7
set waves = ( v(in) v(phi) v(phib) )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  set waves = ( $waves v(d$k) v(k$k) i(vdd$k) i(vds$k) i(vdc$k) i(vkd$k) )
end
wrdata gates.wave $waves

* Take the leakage of every stage in static mode, with the chain input low and then high
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let dml_low_i$k = i(vdd$k)
  let kit_low_i$k = i(vkd$k)
  print dml_low_i$k kit_low_i$k >> gates.meas
end
alter vin dc=$&supply
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let dml_high_i$k = i(vdd$k)
  let kit_high_i$k = i(vkd$k)
  print dml_high_i$k kit_high_i$k >> gates.meas
end
.endc

.end
