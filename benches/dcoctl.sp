Avdyn dcoctl: the pre-charge control with its real PC load, four slices and ideal segment outputs

* Take the cells from the netlists. signoff drops these copies once the cells are in the library.
.include build/extracted/avd_dcoseg8.spice
.include build/extracted/avd_dcoctl.spice
.include build/extracted/avd_dcoclk4.spice
.include build/extracted/avd_dcomode.spice

* Set the edges of the ideal sources, 0 to 100 %
.param edge=50p

* Metal2 between the cells: each segment clock runs about 25 um beside other wires, PC joins three cells
.param c_clk=14f c_pc=10f c_r=3f

* EN_L rises at t_start and PC rises once the replica has timed out. Each cycle then ends with OUT3 falling at
* t_a, t_b and t_c. The segment outputs return to idle 300 ps after OUT3 falls, about when the slices have pre-charged, except the one that arrives
* last: none in cycle a, where the replica is last, OUT2 in cycle b and OUT3 in cycle c. EN_L falls while PC
* is high before t_d, so PC must stay low after OUT3 falls at t_d.
.param t_reset=0.5n t_start=2n t_a=6n t_b=10n t_c=14n t_d=18n t_end=21n
.param early=300p late=1.5n evaluated=600p

.csparam supply={vdd} half={vdd/2} low={0.1*vdd} high={0.9*vdd} slew_low={0.2*vdd} slew_high={0.8*vdd}
.csparam t_start={t_start} t_d={t_d} t_end={t_end}
.csparam from_a={t_a-0.5n} to_a={t_b-1n} from_b={t_b-0.5n} to_b={t_c-1n} from_c={t_c-0.5n} to_c={t_d-1.5n}

Vctl vctl 0 {vdd}
Vload vload 0 {vdd}

* Enable, and the four segment outputs, idle high
Ven en_l 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_d-1n} {vdd} {t_d-1n+edge} 0)
Vout0 out0 0 pwl(0 {vdd}
+ {t_a-evaluated} {vdd} {t_a-evaluated+edge} 0 {t_a+early} 0 {t_a+early+edge} {vdd}
+ {t_b-evaluated} {vdd} {t_b-evaluated+edge} 0 {t_b+early} 0 {t_b+early+edge} {vdd}
+ {t_c-evaluated} {vdd} {t_c-evaluated+edge} 0 {t_c+early} 0 {t_c+early+edge} {vdd}
+ {t_d-evaluated} {vdd} {t_d-evaluated+edge} 0 {t_d+early} 0 {t_d+early+edge} {vdd})
Vout1 out1 0 pwl(0 {vdd}
+ {t_a-evaluated*2/3} {vdd} {t_a-evaluated*2/3+edge} 0 {t_a+early} 0 {t_a+early+edge} {vdd}
+ {t_b-evaluated*2/3} {vdd} {t_b-evaluated*2/3+edge} 0 {t_b+early} 0 {t_b+early+edge} {vdd}
+ {t_c-evaluated*2/3} {vdd} {t_c-evaluated*2/3+edge} 0 {t_c+early} 0 {t_c+early+edge} {vdd}
+ {t_d-evaluated*2/3} {vdd} {t_d-evaluated*2/3+edge} 0 {t_d+early} 0 {t_d+early+edge} {vdd})
Vout2 out2 0 pwl(0 {vdd}
+ {t_a-evaluated/3} {vdd} {t_a-evaluated/3+edge} 0 {t_a+early} 0 {t_a+early+edge} {vdd}
+ {t_b-evaluated/3} {vdd} {t_b-evaluated/3+edge} 0 {t_b+late} 0 {t_b+late+edge} {vdd}
+ {t_c-evaluated/3} {vdd} {t_c-evaluated/3+edge} 0 {t_c+early} 0 {t_c+early+edge} {vdd}
+ {t_d-evaluated/3} {vdd} {t_d-evaluated/3+edge} 0 {t_d+early} 0 {t_d+early+edge} {vdd})
Vout3 out3 0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd}
+ {t_a} {vdd} {t_a+edge} 0 {t_a+early} 0 {t_a+early+edge} {vdd}
+ {t_b} {vdd} {t_b+edge} 0 {t_b+early} 0 {t_b+early+edge} {vdd}
+ {t_c} {vdd} {t_c+edge} 0 {t_c+late} 0 {t_c+late+edge} {vdd}
+ {t_d} {vdd} {t_d+edge} 0 {t_d+early} 0 {t_d+early+edge} {vdd})

* Control under test
xdut pc r en_l out0 out1 out2 out3 vctl 0 avd_dcoctl

* PC load: the segment clocks, every segment dynamic, and the mode cell with its latches open
Vdyn dyn 0 {vdd}
Vmode0 mode0 0 0
xclock clk0 clk1 clk2 clk3 pc dyn dyn dyn dyn vload 0 avd_dcoclk4
xmode d0 d1 d2 d3 mode_en_l ck mode0 mode0 mode0 dyn pc out1 vload 0 avd_dcomode
Cck ck 0 3f
Cpc pc 0 {c_pc}
Cr r 0 {c_r}

* Four slices on the segment clocks, each evaluating from R
Cclk0 clk0 0 {c_clk}
Cclk1 clk1 0 {c_clk}
Cclk2 clk2 0 {c_clk}
Cclk3 clk3 0 {c_clk}
xs0 s_out0 r en_l clk0 vload 0 avd_dcoseg8
xs1 s_out1 r en_l clk1 vload 0 avd_dcoseg8
xs2 s_out2 r en_l clk2 vload 0 avd_dcoseg8
xs3 s_out3 r en_l clk3 vload 0 avd_dcoseg8

.control
set num_threads=1

* Bound the transient by a count of time points, so that a crawling run fails instead of hanging
stop after 200000
tran 1p $&t_end 0 5p
if length(time) >= 200000
  echo "Error: the transient reached the bound of 200000 time points"
  quit 3
end

echo "supply = $&supply" > dcoctl.meas

* Start: EN_L rises with PC low, and PC rises when the replica has timed out
meas tran start_t_en when v(en_l)=$&half rise=1 >> dcoctl.meas
meas tran start_t_pc when v(pc)=$&half rise=1 from=$&t_start >> dcoctl.meas

* Cycles a, b and c alike: OUT3 falls, PC falls, the segment clocks and the slices pre-charge, the replica
* times out and PC rises after the last ready input
foreach cycle a b c
  let t_from = from_{$cycle}
  let t_to = to_{$cycle}
  meas tran {$cycle}_t_out3 when v(out3)=$&half fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_pc_fall when v(pc)=$&half fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_pc_rise when v(pc)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_r_rise when v(r)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_rep when v(xdut.rep)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_rep_clear when v(xdut.rep)=$&half fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_out0_idle when v(out0)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_out2_idle when v(out2)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran {$cycle}_t_out3_idle when v(out3)=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  foreach k 0 1 2 3
    meas tran {$cycle}_t_clk$k when v(clk$k)=$&half fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
    foreach n 1 3 5 7
      meas tran {$cycle}_pre_s{$k}_y$n when v(xs{$k}.y{$n})=$&low fall=last from=$&t_from to=$&t_to >> dcoctl.meas
    end
    foreach n 2 4 6
      meas tran {$cycle}_pre_s{$k}_y$n when v(xs{$k}.y{$n})=$&high rise=last from=$&t_from to=$&t_to >> dcoctl.meas
    end
    meas tran {$cycle}_pre_s{$k}_out when v(s_out$k)=$&high rise=last from=$&t_from to=$&t_to >> dcoctl.meas
  end
end

* Stage by stage in cycle a, for a second method: each inner node's 50 % crossing and its 20 % and 80 % times.
* After OUT3 falls, o3b and then PC switch. After PC falls, pcr and the replica stages switch, and after the
* replica's output rises, n1, ready, pcb and PC.
let t_from = from_a
let t_to = to_a
foreach node o3b pcr x1 x2 x3 x4 x5 rep n1 ready pcb
  meas tran stage_{$node}_rise when v(xdut.{$node})=$&half rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran stage_{$node}_fall when v(xdut.{$node})=$&half fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran stage_{$node}_rise_low when v(xdut.{$node})=$&slew_low rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran stage_{$node}_rise_high when v(xdut.{$node})=$&slew_high rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran stage_{$node}_fall_high when v(xdut.{$node})=$&slew_high fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
  meas tran stage_{$node}_fall_low when v(xdut.{$node})=$&slew_low fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
end
meas tran stage_pc_fall_high when v(pc)=$&slew_high fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
meas tran stage_pc_fall_low when v(pc)=$&slew_low fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
meas tran stage_pc_rise_low when v(pc)=$&slew_low rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
meas tran stage_pc_rise_high when v(pc)=$&slew_high rise=1 from=$&t_from to=$&t_to >> dcoctl.meas
meas tran stage_out3_fall_high when v(out3)=$&slew_high fall=1 from=$&t_from to=$&t_to >> dcoctl.meas
meas tran stage_out3_fall_low when v(out3)=$&slew_low fall=1 from=$&t_from to=$&t_to >> dcoctl.meas

* Stop: EN_L fell while PC was high, so PC falls with OUT3 and stays low, and the replica stays cleared
let t_from = $&t_d - 0.5e-9
meas tran stop_t_out3 when v(out3)=$&half fall=1 from=$&t_from >> dcoctl.meas
meas tran stop_t_pc_fall when v(pc)=$&half fall=1 from=$&t_from >> dcoctl.meas
meas tran stop_v_pc find v(pc) at=$&t_end >> dcoctl.meas
meas tran stop_v_rep find v(xdut.rep) at=$&t_end >> dcoctl.meas
meas tran stop_v_r find v(r) at=$&t_end >> dcoctl.meas
.endc

.end
