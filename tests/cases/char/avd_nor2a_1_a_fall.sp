* avd_nor2a_1 A falls with B low and CLK high
* The test copies the extracted netlist beside this deck, and its .spiceinit puts the kit's model folder on sourcepath
.lib cornerMOSlv.lib mos_tt
.include avd_nor2a_1.spice
.temp 25

* Supplies and side inputs
vvdd vdd 0 1.2
vvss vss 0 0
vb b 0 0
vclk clk 0 1.2

* A falls from 0.2 ns to 0.749 ns, which is 0.3294 ns between 80 % and 20 %.
* The DC value is the final state, so the op after the transient gives its leakage.
va a 0 dc 0 pwl(0 1.2 0.2n 1.2 0.749n 0)

* Load and cell
cload y 0 64.8f
xdut y a b clk vdd vss avd_nor2a_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Run to the characteriser's window end (0.749 ns + 2 ns + 300 ns/pF x 64.8 fF) in steps of at most 1 ps
tran 1p 22.189n 0 1p
wrdata a_fall.txt v(a) v(y) v(vdd) i(vvdd)

* Report the final state
op
echo "final_state $&v(a) $&v(y) $&vvdd#branch"
.endc
.end
