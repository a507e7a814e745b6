Avdyn dcomode: mode and enable latches, decoder and CK driver, with M and EN changing around the latch closing

* Take the cells from the netlists. signoff drops these copies once the cells are in the library.
.include build/extracted/avd_dcomode.spice
.include build/extracted/avd_dcoclk4.spice

* Set the edges of the ideal sources, 0 to 100 %
.param edge=50p

* Loads: the segment clock gates on D0 to D3, EN of four slices and the control with their Metal2 on EN_L,
* and one kit flip-flop's clock pin with a block wire on CK
.param c_d=5f c_en_l=20f c_block=20f

* The latches close when OUT1 falls while PC is high. Cycle 1 changes M from 1 to 4 before the closing at
* t_close1, cycle 2 back to 1 after the closing at t_close2, and cycle 3 takes 1 while open. In cycle 4 EN
* falls before the closing, so EN_L falls and the latches stay open, and M changes to 2 while PC is low. EN
* rises again while PC is low, and in cycle 6 it falls after the closing. In cycle 7 M changes from 2 to 5
* right at the closing. D is read 0.8 ns after the change of cycle 4, because the decoder has at least 16 stage
* delays, about 0.69 ns at ss, from the latches closing to the next PC fall.
.param before=50p after=250p at_closing=60p
.param t_en_on=1n
.param t_open1=2n t_close1=3n t_pre1=3.5n t_check1=4.4n
.param t_open2=4.5n t_close2=5.5n t_pre2=6n t_check2=6.9n
.param t_open3=7n t_close3=8n t_pre3=8.5n t_check3=9.4n
.param t_open4=9.5n t_close4=10.5n t_pre4=11n t_mode4=11.1n t_check4=11.9n
.param t_en_again=12n t_check5=12.5n
.param t_open6=13n t_close6=14n t_pre6=14.5n t_check6=14.9n t_en_back=15n
.param t_open7=15.5n t_close7=16.5n t_pre7=17n t_check7=17.8n t_end=18n
.param idle=300p

.csparam supply={vdd} half={vdd/2} slew_low={0.2*vdd} slew_high={0.8*vdd}
.csparam t_check0={t_en_on+0.8n} t_check1={t_check1} t_check2={t_check2} t_check3={t_check3}
.csparam t_check4={t_check4} t_check5={t_check5} t_check6={t_check6} t_check7={t_check7}
.csparam t_open1={t_open1} t_close1={t_close1} t_close2={t_close2} t_pre1={t_pre1} t_open2={t_open2}
.csparam t_pre4={t_pre4} t_mode4={t_mode4} t_end={t_end}

Vmode vmode 0 {vdd}
Vload vload 0 {vdd}

Vpc pc 0 pwl(0 0
+ {t_open1} 0 {t_open1+edge} {vdd} {t_pre1} {vdd} {t_pre1+edge} 0
+ {t_open2} 0 {t_open2+edge} {vdd} {t_pre2} {vdd} {t_pre2+edge} 0
+ {t_open3} 0 {t_open3+edge} {vdd} {t_pre3} {vdd} {t_pre3+edge} 0
+ {t_open4} 0 {t_open4+edge} {vdd} {t_pre4} {vdd} {t_pre4+edge} 0
+ {t_open6} 0 {t_open6+edge} {vdd} {t_pre6} {vdd} {t_pre6+edge} 0
+ {t_open7} 0 {t_open7+edge} {vdd} {t_pre7} {vdd} {t_pre7+edge} 0)
Vout1 out1 0 pwl(0 {vdd}
+ {t_close1} {vdd} {t_close1+edge} 0 {t_pre1+idle} 0 {t_pre1+idle+edge} {vdd}
+ {t_close2} {vdd} {t_close2+edge} 0 {t_pre2+idle} 0 {t_pre2+idle+edge} {vdd}
+ {t_close3} {vdd} {t_close3+edge} 0 {t_pre3+idle} 0 {t_pre3+idle+edge} {vdd}
+ {t_close4} {vdd} {t_close4+edge} 0 {t_pre4+idle} 0 {t_pre4+idle+edge} {vdd}
+ {t_close6} {vdd} {t_close6+edge} 0 {t_pre6+idle} 0 {t_pre6+idle+edge} {vdd}
+ {t_close7} {vdd} {t_close7+edge} 0 {t_pre7+idle} 0 {t_pre7+idle+edge} {vdd})
Ven en 0 pwl(0 0 {t_en_on} 0 {t_en_on+edge} {vdd}
+ {t_close4-before} {vdd} {t_close4-before+edge} 0 {t_en_again} 0 {t_en_again+edge} {vdd}
+ {t_close6+after} {vdd} {t_close6+after+edge} 0 {t_en_back} 0 {t_en_back+edge} {vdd})

* Mode bits: 1, then 4 before closing 1, 1 after closing 2, 2 while EN_L is low, 5 at closing 7
Vm0 m0 0 pwl(0 {vdd} {t_close1-before} {vdd} {t_close1-before+edge} 0 {t_close2+after} 0 {t_close2+after+edge} {vdd}
+ {t_mode4} {vdd} {t_mode4+edge} 0 {t_close7+at_closing} 0 {t_close7+at_closing+edge} {vdd})
Vm1 m1 0 pwl(0 0 {t_mode4} 0 {t_mode4+edge} {vdd} {t_close7+at_closing} {vdd} {t_close7+at_closing+edge} 0)
Vm2 m2 0 pwl(0 0 {t_close1-before} 0 {t_close1-before+edge} {vdd} {t_close2+after} {vdd} {t_close2+after+edge} 0
+ {t_close7+at_closing} 0 {t_close7+at_closing+edge} {vdd})

* Start with EN_L low, as after power-up with EN low. The EN latch holds either level while PC is low, and the
* operating point can otherwise settle between the two.
.ic v(en_l)=0

* Mode cell under test
xdut d0 d1 d2 d3 en_l ck m0 m1 m2 en pc out1 vmode 0 avd_dcomode

* Loads: the segment clock cell on D0 to D3, the enable's wire and pins, one flip-flop on CK
xclock clk0 clk1 clk2 clk3 pc d0 d1 d2 d3 vload 0 avd_dcoclk4
Cd0 d0 0 {c_d}
Cd1 d1 0 {c_d}
Cd2 d2 0 {c_d}
Cd3 d3 0 {c_d}
Cen_l en_l 0 {c_en_l}
Cck ck 0 {c_block}
Vreset reset_b 0 {vdd}
xflop q q_n vload 0 ck q_n reset_b sg13g2_dfrbp_1

.control
set num_threads=1

* Bound the transient by a count of time points, so that a crawling run fails instead of hanging
stop after 100000
tran 1p $&t_end 0 5p
if length(time) >= 100000
  echo "Error: the transient reached the bound of 100000 time points"
  quit 3
end

echo "supply = $&supply" > dcomode.meas

* Decoded mode and latched enable at each check
foreach check 0 1 2 3 4 5 6 7
  let t_check = t_check{$check}
  foreach k 0 1 2 3
    meas tran check{$check}_d$k find v(d$k) at=$&t_check >> dcomode.meas
  end
  meas tran check{$check}_en_l find v(en_l) at=$&t_check >> dcomode.meas
end

* Latch closing against the changes of cycles 1 and 2: OUT1 falls, the enable G falls
meas tran close1_t_out1 when v(out1)=$&half fall=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran close1_t_g when v(xdut.g)=$&half fall=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran close1_t_m2 when v(m2)=$&half rise=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran close2_t_out1 when v(out1)=$&half fall=1 from=$&t_open2 to=$&t_check2 >> dcomode.meas
meas tran close2_t_g when v(xdut.g)=$&half fall=1 from=$&t_open2 to=$&t_check2 >> dcomode.meas
meas tran close2_t_m2 when v(m2)=$&half fall=1 from=$&t_open2 to=$&t_check2 >> dcomode.meas

* Mode to decoder while the latches are open: M1 rises while EN_L is low and D2 follows
meas tran open_t_m1 when v(m1)=$&half rise=1 from=$&t_pre4 to=$&t_end >> dcomode.meas
meas tran open_t_d2 when v(d2)=$&half rise=1 from=$&t_pre4 to=$&t_end >> dcomode.meas

* CK driver in cycle 1: PC to CK, and the edges of CK at its load
meas tran ck_t_pc_rise when v(pc)=$&half rise=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran ck_t_ck_rise when v(ck)=$&half rise=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran ck_rise_low when v(ck)=$&slew_low rise=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran ck_rise_high when v(ck)=$&slew_high rise=1 from=$&t_open1 to=$&t_pre1 >> dcomode.meas
meas tran ck_t_pc_fall when v(pc)=$&half fall=1 from=$&t_pre1 to=$&t_open2 >> dcomode.meas
meas tran ck_t_ck_fall when v(ck)=$&half fall=1 from=$&t_pre1 to=$&t_open2 >> dcomode.meas
meas tran ck_fall_high when v(ck)=$&slew_high fall=1 from=$&t_pre1 to=$&t_open2 >> dcomode.meas
meas tran ck_fall_low when v(ck)=$&slew_low fall=1 from=$&t_pre1 to=$&t_open2 >> dcomode.meas
.endc

.end
