* avd_nor2a_1 pin A small-signal capacitance with CLK high
* The test copies the extracted netlist beside this deck, and its .spiceinit puts the kit's model folder on sourcepath
.lib cornerMOSlv.lib mos_tt
.include avd_nor2a_1.spice
.temp 25

* Supplies and inputs
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 dc 0 ac 1
vb b 0 0
vclk clk 0 1.2

* Load and cell
cload y 0 1f
xdut y a b clk vdd vss avd_nor2a_1

.control
set num_threads=1

* Step A over 0 to 1.2 V in 10 mV for B low, then B high.
* Run at 1 MHz. Below about 100 kHz the node between the pMOS pair follows A through leakage,
* far slower than any input edge, and above about 10 MHz Y lags A at the switching point.
foreach side 0 1.2
  alter vb dc = $side
  let step = 0
  while step <= 120
    let level = step * 0.01
    alter va dc = $&level
    ac lin 1 1meg 1meg
    let frequency_hz = real(frequency)
    let drive = real(v(a))
    let current_imag = imag(i(va))
    echo "ac_point $side $&level $&frequency_hz $&drive $&current_imag"
    destroy
    let step = step + 1
  end
end
.endc
.end
