Design review record
====================

This record holds the findings of the design review of the plan ("Design review of the plan"), of a second review of the oscillator, and finding 15 of the review of the changed oscillator control. For each finding it gives the fix that the plan ("Avdyn architecture") now follows and the test or run that covers it. A finding whose part is not built yet is marked so, and its rule stands on signoff/pending until that part is built.

Plan review
-----------

The plan review worked concrete cases with the PDK's numbers and short ngspice, Yosys and OpenROAD runs. It did not include a ``signoff`` run, a full flow run or a double-height LVS.

.. list-table::
   :header-rows: 1
   :widths: 3 12 7 28 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Metal2 rule names
     - high
     - The router asked the rule table for M2_b, but the deck names its Metal2 rules Mn_a, Mn_b and Mn_e and has no M2_* entries. ``avdyn layout`` would stop on every double-height cell and on avd_dco4.
     - Every rule is read under the deck's own name (M1_*, Mn_*, V1_*, Vn_*). An unknown name stays an error.
     - tests/unit/test_rules.cpp reads Mn_b (0.21 um) and fails on M2_b with the rule's name. tests/unit/test_metal2.cpp fails on a rule table without Mn_b, naming it, and the build of avd_dcoseg8 routes its Via1 and Metal2 under the Mn_* and V1_* rules, which ``signoff`` drc then checks.
   * - 2
     - Width- and run-dependent Metal1 spacing
     - high
     - The 0.44 um rails are wider than M1_e_w (0.30 um) over runs longer than M1_e_cr (1.0 um). A strap 0.18 um from a rail over 1.2 um meets M1_b but violates M1.e (0.22 um).
     - The router's blocking test applies M1_e and Mn_e as well as M1_b and Mn_b.
     - tests/unit/test_route.cpp routes a strap beside a rail at 0.19 um, which must be blocked, and at 0.23 um, which must be allowed. tests/unit/test_metal2.cpp does the same for Metal2 beside a wide, long Metal2 line (Mn_e). ``signoff`` drc runs on each cell in CI.
   * - 3
     - avd_dco4 too wide to be tied from its ends
     - high
     - Four slices and the control are at least 45 um wide. With ties only at its ends, Activ near the middle lies more than 20 um from a tie, and LU.b fails on the cell and in the block.
     - avd_dco4 contains avd_tapdh_1 columns, the array writer checks the tie distance, and no single double-height cell is wider than 38 um.
     - Not built yet. R2 covers it with ``signoff`` drc on avd_dco4 and the routed block, and with an array-writer test that leaves a tap out. The rule stands on signoff/pending (plan:cell:avd_dco4).
   * - 4
     - Template script fails on the PDK
     - medium
     - Twelve PDK cells start NWell between 1.595 and 1.74 um, and a few run it 0.25 to 0.30 um past a side. A script that compares whole-cell extents therefore fails on every run.
     - The script compares the edge profiles, the rails and the tie strips, where all 84 cells agree, and reports the interior spread as a note.
     - The run of scripts/measure_template.py on the PDK, which writes tech/sg13g2_template.json. tests/template/test_measure_template.py with a synthetic cell whose right-edge NWell profile differs by 0.01 um, which must fail and name the cell.
   * - 5
     - DCO period model wrong, replica cannot recover
     - high
     - An evaluating DML stage is only as fast as its fast static edge, so the dynamic mode gains on the idle edge alone. A replica of DML-sized stages either recovers through its slow edge after the next PC fall, which stalls the ring, or makes modes 3 and 4 equally fast.
     - The period is stated in s_f, s_w and R_rep. The replica is a short static chain with balanced sizing. Its delay exceeds the pre-charge time and its recovery ends within 32 s_f at ss.
     - Not built yet. R2 covers it with the DCO testbench at tt and ss, where mode 4 must run at least 1.1 times as fast as mode 3 (avdyn:spec:dco_ratio_4). The rule stands on signoff/pending (plan:bench:dco).
   * - 6
     - Crossed-clock fault not caught
     - high
     - Crossing two segment clocks keeps the number of dynamic segments. If the control watches only the last static segment, the ring stops, which voids the run instead of catching the fault. If it watches every static segment, the faulted mode 1 ties with the clean mode 2.
     - The control waits for the idle level at every static segment output and at the chain output. The testbench prints 0 when CK stops. Each ratio must be at least 1.1, so exactly one ratio fails (mode 2 over mode 1 falls to 1.0).
     - Not built yet. R2 covers it with a [[fault]] entry for the crossed clocks and a test that exactly one ratio fails. The fault stands on signoff/pending (plan:fault:crossed_segment_clocks).
   * - 7
     - Avdyn Liberty never reaches the block
     - high
     - The ihp-sg13g2 platform of OpenROAD-flow-scripts ignores ADDITIONAL_LIBS and builds its Liberty list from ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. Synthesis stops on every avd_* instance.
     - The block passes the Avdyn Liberty through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. There is no ff Liberty yet, so ADDITIONAL_FAST_LIBS waits for that corner (plan:view:liberty_ff).
     - ``make block`` in CI synthesises, places and routes the R1 block with every row cell, and ``signoff`` routed passes DRC and LVS of its GDS. doc/integration.md gives the lines.
   * - 8
     - ABC maps logic onto DML gates
     - high
     - Given the Liberty, ABC mapped an 8-bit counter onto two avd_nor2a_1 used as OAI21, which puts CLK low with an input high (the fight state). Without CLK arcs on the unfooted gates it aborted instead.
     - All avd_* cells are in DONT_USE_CELLS and are instantiated by name. dont_touch goes on the nets of their CLK pins (views/avdyn.sdc), not on the instances.
     - ``make block-test`` checks that the synthesised and routed netlists hold avd_* cells only where the RTL names them, each of the same type, and that every CLK net keeps the driver of the RTL. tests/block/run_cases.sh feeds it a mapped extra gate, a missing and a retyped gate and a buffer on a CLK net. The fault clk_net_dont_touch_removed routes the block without the dont_touch line, and the block test catches the buffer that the resizer then inserts.
   * - 9
     - Generated clock on a leaf DCO leaves the counter untimed
     - medium
     - avd_dco4 is a leaf cell, so set_disable_timing on an inner arc only warns and create_generated_clock on CK finds no master. The counter's flip-flops are unconstrained.
     - create_clock is put on the CK pin of avd_dco4. The arc to disable applies only to rings built from slices in RTL. The period was changed by the second review to that of mode 4 (case 1 below).
     - Not built yet. OpenSTA check_setup in the block test once the block holds avd_dco4 (R2), and the block's timing in R3. It stands on signoff/pending (plan:review2:ck_constraint_fastest_mode).
   * - 10
     - Characterisation over the CI time
     - high
     - Running 49 single-point ngspice processes for one table took about 23 s, and R1 needs 72 tables. The TDC's constraint searches were estimated at about 75 minutes on 2 cores.
     - One ngspice process per table, constraint searches with a fixed number of steps on a smaller grid, one transient for all taps of a slice, and a table of measured CI times for every release.
     - ``avdyn char`` runs one ngspice process per table, looping over its 49 points with ``alterparam`` and ``reset``, as many processes at once as there are cores. Its time on 8 cores and on 2 is in the CI time table under doc/. Constraint searches come with the TDC (R3).
   * - 11
     - Router fault rebuilds the original source
     - medium
     - A CMake build tree keeps absolute paths, so a rebuild in the copy that ``signoff`` makes compiles the unpatched source and the fault is reported as not caught. A full ``make`` would also characterise everything again.
     - The fault's build step removes build/cmake and runs ``make layouts``, which configures a fresh tree inside the copy with relative paths and remakes only the layouts.
     - The router fault's [[fault]] entry in signoff/avdyn.toml, run in each CI ``signoff run``.
   * - 12
     - DCO testbench time not budgeted
     - medium
     - About 300 transistors with extracted capacitance take about 0.8 s per simulated ns. Five modes at ss with ten periods each take about 5 minutes, and twice that with the fault rerun.
     - The testbench counts edges over a fixed short window after a fixed settling time, and its time goes into the CI time table.
     - Not built yet. R2 covers it with the measured time in the CI time table (plan:bench:dco).
   * - 13
     - R3 area target lost by construction
     - medium
     - A ring of seven sg13g2_dlygate4sd3_1 with multiplexers takes about 180 um2 for the same slowest period, against at least 340 um2 for avd_dco4.
     - No design fix, because the miss follows from the size of avd_dco4. The PDK baseline cells and the corner of equal steps are defined, and the expected miss is reported with both areas.
     - Not built yet. R3 covers it with the block report of both builds (plan:block:r3_twice_built).
   * - 14
     - Temperature sweep shows nothing at 1.2 V
     - medium
     - The period of a DML-sized ring moved about 2% from -40 to 125 C at tt and 1.2 V, less than one mode step, so the sweep picks the 50% mode at all temperatures.
     - The sweep also runs at a reduced supply, where temperature moves the period by more than one step.
     - Not built yet. R2 covers it with the output of ``make sweep-temp`` (plan:bench:sweep_temp).

Second review
-------------

A second review of the plan read only the plan and the specification and ran no simulation. Its cases take s_w = 5 s_f and R_rep = 10 s_f. The rules below are written into "The oscillator (avd_dco4)" in the user guide. None is built yet, and each stands on signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 3 20 7 28 27 15

   * - #
     - Case
     - Severity
     - Failing case
     - Rule
     - Status
   * - 1
     - CK constrained at the slowest mode
     - high
     - The SDC gave CK the period of mode 0 at ss, 192 s_f, while mode 4 runs at about 42 s_f. A counter path of 100 s_f closes with a large slack and misses setup in mode 4 by more than a factor of two. The testbench only counts edges, so every row passes while the block miscounts.
     - CK is constrained at the shortest period across mode changes, which on the built cells is the first period after a change into mode 4, taken from the extracted avd_dco4 at the corner of each timing analysis. This holds in the block's SDC and in views/avdyn.sdc.
     - Not built yet (plan:review2:ck_constraint_fastest_mode)
   * - 2
     - Mode sampled by the level of PC
     - high
     - PC has no defined level in mode 0. If it rests high, M is never sampled again. If it rests low, M passes straight through, and a change from mode 0 to mode 2 with the evaluating edge at stage 20 puts segments 2 and 3 into pre-charge and loses the edge. A testbench that starts each mode from EN low passes either way.
     - M is captured when the chain output reaches its evaluated level, which happens in every mode. The DCO testbench changes the mode into and out of mode 0 while the oscillator runs.
     - Not built yet (plan:review2:mode_capture_at_evaluation)
   * - 3
     - Mode change during pre-charge
     - high
     - In mode 1, 12 s_f after PC falls, the replica has passed and the chain output is idle, but the idle edge has crossed only two of the 24 static stages. A change to mode 4 then raises PC at once, segments 0 to 2 are hardly pre-charged, and CK fires after about 20 s_f against a shortest legal period of 42 s_f.
     - The captured mode is frozen before PC falls and held until the next evaluation ends, so every dynamic segment gets the full replica time. The testbench checks the shortest CK period across running mode changes.
     - Not built yet (plan:review2:mode_frozen_through_precharge)
   * - 4
     - CK pulse width
     - high
     - If CK is the chain output, one phase lasts only the control delay plus the pre-charge time (about 95 ps at tt and 144 ps at ss) in every dynamic mode. A plain create_clock assumes a 50% duty cycle, so the pulse-width checks see a phase many times longer than the real one, and a narrow pulse passes every row while the counter loses counts.
     - The source node of CK is named. Its shortest high and low times at a stated load are specified from the min_pulse_width of the PDK flip-flops and measured in every mode, and the measured waveform goes into create_clock.
     - Not built yet (plan:review2:ck_pulse_width)

Review of the changed oscillator control
----------------------------------------

This review read the rewritten oscillator section and the corrected paragraph on CLK arcs. Its finding 15 concerns the sign-off of the R1 gates. Its other findings concern the control of avd_dco4 and are not in this record yet.

.. list-table::
   :header-rows: 1
   :widths: 3 12 7 28 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - A permanent 'tool:' row for what ``signoff`` only notes
     - medium
     - With ``precharge`` set, ``signoff`` lets the data inputs move only in the evaluating direction and notes that it does not simulate the other static-mode edge or the internal energy. A 'tool:' row under which nothing fails never comes off, so no release could be cut.
     - ``signoff`` is configured to judge the gates in static mode alone. signoff/avdyn_static.toml declares every DML gate with CLK held at its static level by ``legal`` and no ``precharge``, and includes the locked static-mode specification (kit and corners). A 'tool:' row stands only where no configuration serves.
     - ``make test`` runs signoff/avdyn_static.toml whole after signoff/avdyn.toml. Its arcs check simulates both edges of every data arc and the internal energy of each gate at tt and ss, so signoff/pending holds no 'tool:' row for them.

Review of the control split into three cells
--------------------------------------------

This review hunted faults between the three control cells, the slices and the array. Its findings on the control cells and the array are not in this record yet, because those parts are not built. Finding 30 concerns avd_dcoseg8, which is built.

.. list-table::
   :header-rows: 1
   :widths: 3 12 7 28 25 25

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 30
     - Double-height pins unreachable in a block
     - high
     - A trial placement of avd_dcoseg8 stopped at DRT-0073: OUT's own Via1 and Metal2 were listed under OBS over its pin, and IN's pad lay under the Metal2 of CLK.
     - A pin's own Via1 and Metal2 are in its LEF port. The router gives each single-pad pin a Via1 landing with a way out north or south on Metal2, and the LEF writer refuses a signal pin without one (doc/stick.md, Pin landings).
     - tests/unit/test_lef.cpp writes a pin's own Metal2 into its port and refuses pins walled in on Metal2, at the spacing and one nanometre closer. tests/unit/test_metal2.cpp routes a net that boxes in a single-pad pin and requires it to be routed again clear of the pin's landing. The block holds two slices, ``make block-test`` fails on any DRT-0073 line and on violations left by the detailed router, and ``signoff`` routed checks the block's DRC and LVS.
