# The oscillator (avd_dco4)

avd_dco4 is a digitally controlled ring oscillator of 32 DML stages split into four clock segments. The mode input M sets how many segments run in dynamic mode, and each added dynamic segment raises the frequency. The pre-charge control closes the ring and times the dynamic segments with a static replica, as in the benchmark ring of "Multimode Dual Mode Logic for run-time PVT compensation (brief)", Section III.

The cell is a double-height array (7.56 um) of four avd_dcoseg8 slices and one avd_dcoctl, with avd_tapdh_1 columns placed between them so that no Activ lies more than 20 um from a tie. The nets between the members run on Metal2.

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

In mode 0, avd_dcoctl feeds the inverted chain output back to R, as in a plain ring oscillator. In modes 1 to 4 it drives R and the clock PC of the dynamic segments in two steps:

1. When the chain output shows the evaluated level, PC falls and R returns to its idle level.
2. PC rises and R launches the next evaluating edge only when the replica shows that the pre-charge time has passed, the output of every static segment shows the idle level, and the chain output shows the idle level.

The static replica is a short chain of static gates with balanced sizing, fed by PC. Its delay R_rep must exceed the pre-charge time of a segment, which was about 95 ps at tt and 144 ps at ss in the design review's runs. Its recovery must end within 32 s_f at ss, so that it is ready for the next cycle. A replica of DML-sized stages must not be used, because it recovers through its slow direction.

### Mode capture

The mode is captured when the chain output reaches its evaluated level. This happens once per cycle in every mode, mode 0 included. The level of PC must not be used to capture M, because PC has no defined level in mode 0. If it rests high there, M is never captured again, and if it rests low, M passes straight through and can drop a segment into pre-charge while the evaluating edge is still inside it.

The captured mode must be stable before PC falls, and it is held until the next evaluation ends. A change of M therefore takes effect at the next evaluation end, and a segment that turns dynamic always gets the full replica time of pre-charge. If the mode could change during pre-charge, PC could rise at once on a segment that has hardly been pre-charged. For example, with s_w = 5 s_f and R_rep = 10 s_f, if M changed from 1 to 4 at 12 s_f after PC falls, the cycle would end about 20 s_f after the fall, against a shortest legal period of about 42 s_f.

While EN is low, the control captures M continuously, so the oscillator starts in the mode that is applied when EN rises.

### Enable

With EN low, R is held at its idle level, PC is low and the clock of every static segment is high. All nodes of the ring then settle to a known level before EN rises.

## Output CK

CK is the chain output (OUT of segment 3), driven out of avd_dcoctl by a non-inverting buffer. CK falls when an evaluating edge reaches the end of the chain.

The duty cycle depends on the mode. In modes 1 to 4 the low phase lasts only the control delay plus the pre-charge time. In mode 0 the high phase is the shorter one, at about 32 s_f plus the control delay. CK is specified by the figures below, which are measured on the extracted avd_dco4 at a stated CK load in every mode.

| figure | condition | limit |
|---|---|---|
| period in mode 4 | each corner | measured, written into the SDC |
| shortest high time | all modes, each corner | at least the min_pulse_width (rise) of the flip-flops on CK |
| shortest low time | all modes, each corner | at least the min_pulse_width (fall) of the flip-flops on CK |

The CK load for these figures is fixed with the R2 testbench and published with them.

For sg13g2_dfrbp_1 the PDK Liberty gives a minimum high time of 0.112 ns at tt and 0.176 ns at ss, and a minimum low time of 0.131 ns at tt and 0.214 ns at ss, at an input slew of 18.6 ps. Take the limits at the slew that CK has at the stated load. Note that the pre-charge time alone is shorter than these low times, so the low phase of CK meets them only through the control delay. The bench must measure it rather than assume it.

## Timing your logic on CK

avd_dco4 is a leaf cell, so OpenSTA sees no loop and no generated clock is needed. Follow these rules in the block's SDC and in the SDC snippet for users (views/avdyn.sdc):

1. Put create_clock on the CK pin of the avd_dco4 instance.
2. Use the mode 4 period of the extracted avd_dco4 at the same corner as the analysis, for example the ss period for an analysis at ss. Never use the period of a slower mode. With s_w = 5 s_f and R_rep = 10 s_f, mode 0 runs at 192 s_f and mode 4 at about 42 s_f, so a counter path of 100 s_f passes with a large slack at the mode 0 period and misses setup in mode 4 by more than a factor of two.
3. Give create_clock the high and low times measured in mode 4 with -waveform, not the default 50% duty cycle.
4. Clock only cells whose min_pulse_width fits the shortest high and low times of CK in the table above. One create_clock cannot show the narrower phases of the other modes to the timer.

If you build your own ring from avd_dcoseg8 slices in RTL, your design has a timing loop. views/avdyn.sdc shows the one arc to disable for it and gives the reason.

## Testbench

The DCO testbench (benches/dco.sp) runs the extracted avd_dco4 at tt and ss. It counts CK edges over a fixed window after a fixed settling time and prints each mode's frequency, or 0 when CK stops.

| check | stimulus | pass when |
|---|---|---|
| mode order | each mode, started from EN low | each mode's frequency is at least 1.1 times the previous mode's |
| running mode changes | M changed while running, into and out of mode 0 (including 0 to 2 with the evaluating edge inside segment 2) and between dynamic modes (including 1 to 4 just after the replica time) | CK never stops, and no CK period is shorter than the steady mode 4 period at that corner |
| pulse width | every mode at the stated CK load | the shortest high and low times meet their limits |
| crossed segment clocks (planted fault) | the clocks of segments 2 and 3 crossed in the array source and its CDL | exactly one ratio fails, because mode 1 runs S S D S and matches the clean mode 2 |

A bench that starts each mode from EN low passes even with a broken mode capture, which is why the running mode changes are required.

`make sweep-temp` runs the same bench at tt from -40 to 125 C, at 1.2 V and at a reduced supply. At 1.2 V the period moves by only about 2% over that range, which is less than one mode step. The sweep writes a table of frequency against mode and temperature and the mode that comes closest, at each temperature, to the 50% mode at 26 C, as in the temperature study of "Multimode Dual Mode Logic for run-time PVT compensation (brief)", Section IV.

## Status

The oscillator is built in release R2. Until then avd_dco4, its members, its testbench and the rules on this page stand on signoff/pending.
