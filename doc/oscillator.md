# The oscillator (avd_dco4)

avd_dco4 is a digitally controlled ring oscillator of 32 DML stages split into four clock segments. The mode input M sets how many segments run in dynamic mode, and each added dynamic segment raises the frequency. The pre-charge control closes the ring and times the dynamic segments with a static replica, as in the benchmark ring of "Multimode Dual Mode Logic for run-time PVT compensation (brief)", Section III.

The cell is a double-height array (7.56 um) of four avd_dcoseg8 slices and the three control cells avd_dcoctl, avd_dcoclk4 and avd_dcomode, with avd_tapdh_1 columns placed between them so that no Activ lies more than 20 um from a tie. The nets between the members run on Metal2.

## Pins

| pin | direction | description |
|---|---|---|
| EN | input | high runs the oscillator, low stops it in a known state |
| M[2:0] | input | mode, the number of dynamic segments from 0 to 4 (codes 5 to 7 act as 4) |
| CK | output | oscillator output |
| VDD | supply | middle rail |
| VSS | ground | both outer rails |

## Chain and segments

Each avd_dcoseg8 holds eight stages that alternate Type-B NAND and Type-A NOR, starting with a headed Type-B NAND so that the segment can follow a static one. The second input of each stage is tied to its non-controlling level, except that the first NAND takes the slice enable. A segment has the pins IN, OUT, CLK and EN, and its CLK high means evaluate or static. The slice makes the complement clock for its Type-B stages with its own inverter.

The four segments are chained from segment 0 to segment 3. avd_dcoctl drives the chain input R and takes the chain output (OUT of segment 3). The chain output ends in a Type-A NOR, so its idle level is high and its evaluated level is low.

## Modes

Segment k runs dynamic when k >= 4 - M, so static segments always come before dynamic ones.

| M | segments 0 1 2 3 | dynamic share |
|---|---|---|
| 0 | S S S S | 0% |
| 1 | S S S D | 25% |
| 2 | S S D D | 50% |
| 3 | S D D D | 75% |
| 4 | D D D D | 100% |

DML sizing makes each stage fast in one direction and slow in the other. The evaluating edge crosses each stage in s_f and the idle edge in s_w. A dynamic stage evaluates at its fast static speed, so dynamic mode gains nothing on the evaluating edge. The gain comes from the idle edge, which a dynamic segment never propagates because pre-charge returns all its nodes at once. The plan review's short simulations of an 8-stage chain gave s_w/s_f between 5 and 7.6 at tt and ss.

Leaving out the control delay, the period is about:

| mode | period |
|---|---|
| 0 | 32 (s_f + s_w) |
| 1 to 4 | 32 s_f + max(R_rep, 8 (4 - M) s_w) |

R_rep is the delay of the static replica. The frequency rises with M as long as 8 s_w > R_rep.

## Pre-charge control

The control is three double-height cells, each with several outputs and no Liberty function. They stand together between the two pairs of slices.

| cell | holds | inputs | outputs |
|---|---|---|---|
| avd_dcoctl | the PC latch, `ready`, the chain input driver and the replica | EN_L, OUT0 to OUT3 | PC, R |
| avd_dcoclk4 | four segment clock gates and drivers | PC, D0 to D3 | CLK0 to CLK3 |
| avd_dcomode | the latch enable, the mode and enable latches, the decoder and the CK driver | M0 to M2, EN, PC, OUT1 | D0 to D3, EN_L, CK |

One state machine serves every mode, mode 0 included. Its state is PC, held in a latch of two NOR2 gates:

1. PC falls when the chain output OUT3 shows the evaluated level (low).
2. PC rises when `ready` holds: the latched enable EN_L is high, the replica shows that PC has been low long enough, and every segment output OUT0 to OUT3 shows the idle level (high).

One inverter reads OUT3 for both, so the reset and the OUT3 term of `ready` switch at one threshold and never act together, even while OUT3 rises slowly in mode 0. The chain input R is the complement of PC, so R returns to idle when PC falls and launches the evaluating edge when PC rises. EN_L never clears the latch.

Segment k is clocked by CLK_k = PC | !D_k, where D_k is high when segment k runs dynamic. A static segment's clock therefore stays high, and every dynamic segment pre-charges while PC is low. Each clock is a NOR2 of PC and !D_k followed by a driver with four pMOS fingers of 1.20 um and four nMOS fingers of 0.80 um, slightly wider than those of sg13g2_inv_4, so that the clock stays at least as strong as an sg13g2_inv_4 at the slice's CLK pin after extraction. Each gate takes PC itself, so no shared !PC net is needed, and the output stage is an inverter instead of a NAND2 whose series nMOS would need twice the width.

The replica is six static stages, NAND2 and NOR2 in turn, and each takes PC or its complement besides the stage before. A PC rise clears every stage within two gate delays, and a PC fall travels the whole chain. Its first NAND2 takes EN_L, so the replica stays cleared while EN_L is low and starts timing only at the first PC low after EN_L rises. The replica must outlast the clock path from the PC fall to the slowest segment's CLK plus that segment's pre-charge time, counted from its CLK falling, to every node within 10 % of its idle level. The design keeps it at least 20 % longer at tt and ss, and tests/control checks this on the extracted cells. The replica also sets the shortest CK low time, which must meet the min_pulse_width of the kit's flip-flops.

### Mode capture

The mode M[2:0] is held in three latches and decoded after them into D0 to D3 (D_k = M >= 4 - k, codes 5 to 7 acting as 4). Any code the latches capture, a mixture of old and new bits included, decodes to a thermometer code, so static segments precede dynamic ones in every cycle. Each latch is an AOI22 multiplexer whose enable G and its complement GN each drive one pMOS and one nMOS.

The latches are transparent while PC is high and OUT1 shows the idle level, and while EN_L is low (G = PC & OUT1 | !EN_L). They close when the evaluating edge passes OUT1, 16 stage delays before PC can fall, and stay closed through the whole pre-charge. While PC is high every CLK_k is high whatever D_k says, so a new mode changes no segment clock until the next PC fall. A mode change therefore never cuts an evaluation short and never shortens a pre-charge. A change of M that arrives while the latches are closed takes effect one cycle later.

### Enable

EN is captured as EN_L by a fourth latch beside the mode latches, with the same enable. `ready`, the replica's clear and the enable input of every slice take EN_L, never EN. When EN falls during a run, EN_L falls in the next evaluation, the enable-forced first stage of every slice brings OUT3 to the evaluated level, PC falls as at the end of any evaluation and then stays low. The last CK high time is therefore at least eight stage delays plus the control delay. While EN_L is low, R is idle, the replica is cleared and the mode latches are transparent, so every dynamic segment sits pre-charged and every static segment settles to a known level.

EN must be low through power-up. With EN low and PC unknown, the EN latch is either transparent or holds a level that the first PC fall resolves.

## Output CK

CK is PC buffered by a driver in avd_dcomode, an inverter and an output stage with the devices of sg13g2_inv_2, sized for one kit flip-flop's clock pin and a block wire. CK is high while the chain evaluates and low while the dynamic segments pre-charge and `ready` waits.

The high time is the evaluation plus part of the control's time, and the low time is the longer of the replica time and the wait for the slowest static segment. The DCO testbench measures both in every mode and across mode changes, at the clock pin load of one sg13g2_dfrbp_1. The specification bounds them by that flip-flop's min_pulse_width at ss (0.18 ns high, 0.22 ns low).

## Timing your logic on CK

avd_dco4 is a leaf cell, so OpenSTA sees no loop and no generated clock is needed. Follow these rules in the block's SDC and in the SDC snippet for users (views/avdyn.sdc):

1. Put create_clock on the CK pin of the avd_dco4 instance.
2. Take the period from the extracted avd_dco4 at the same corner as the analysis, for example the ss period for an analysis at ss. Never use the period of a slower mode. With s_w = 5 s_f and R_rep = 10 s_f, mode 0 runs at 192 s_f and mode 4 at about 42 s_f, so a counter path of 100 s_f passes with a large slack at the mode 0 period and misses setup in mode 4 by more than a factor of two. The first period after a change into mode 4 is shorter than the steady mode 4 period, because it joins the high time of the old mode to the low time of mode 4. Use the shortest period that the DCO testbench measures across mode changes.
3. Give create_clock the high and low times measured in mode 4 with -waveform, not the default 50% duty cycle.
4. Clock only cells whose min_pulse_width fits the shortest high and low times of CK in the table above. One create_clock cannot show the narrower phases of the other modes to the timer.

If you build your own ring from avd_dcoseg8 slices in RTL, your design has a timing loop. views/avdyn.sdc shows the one arc to disable for it and gives the reason.

## Testbench

The DCO testbench (benches/dco.sp) runs the extracted avd_dco4 at tt and ss. It counts CK edges over a fixed window after a fixed settling time and prints each mode's frequency, or 0 when CK stops.

| check | stimulus | pass when |
|---|---|---|
| mode order | each mode, started from EN low | each mode's frequency is at least 1.1 times the previous mode's |
| running mode changes | M changed while running, into and out of mode 0 (including 0 to 2 with the evaluating edge inside segment 2) and between dynamic modes (including 1 to 4 just after the replica time) | CK never stops, and no CK period is shorter than the steady mode 4 period at that corner. The built slices and control cells fail this check, because the first period after a change into mode 4 is shorter than the steady one. |
| pulse width | every mode at the stated CK load | the shortest high and low times meet their limits |
| crossed segment clocks (planted fault) | the clocks of segments 2 and 3 crossed in the array source and its CDL | exactly one ratio fails, because mode 1 runs S S D S and matches the clean mode 2 |

A bench that starts each mode from EN low passes even with a broken mode capture, which is why the running mode changes are required.

`make sweep-temp` runs the same bench at tt from -40 to 125 C, at 1.2 V and at a reduced supply. At 1.2 V the period moves by less than one mode step over that range. The sweep writes a table of frequency against mode and temperature and the mode that comes closest, at each temperature, to the 50% mode at 26 C, as in the temperature study of "Multimode Dual Mode Logic for run-time PVT compensation (brief)", Section IV.

## Status

The three control cells are drawn and pass the drawn checks, and each has a testbench of its own (see the datasheet, DCO control cells). avd_dco4, the DCO testbench and the rules on this page that only the running oscillator can show stand on signoff/pending until the array is built.
