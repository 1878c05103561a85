SENBAL power-up function bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_open=0

* Place the device under test
xdut rfin outp outn range vdd_pin 0 senbal
vidd vdd_rail vdd_pin dc 0

* Place the surroundings
* The tone is -40 dBm available from 50 ohm (6.32 mV peak EMF).
xsurroundings rfin outp outn range vdd_rail surroundings tone1=6.325m freq1=1g
+ rail_start=0 rail_ramp=100n range_open={range_open}

.save v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_pin) i(vidd) v(xdut.x) v(xdut.bypass)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up and keep the last 400 ns on a uniform step
* Steps of at most 20 ps (50 points in a tone period) take about half the time of 10 ps,
* against which the gain moved by 0.002 dB and the power by 0.003 mW at tt (signoff sim
* of this bench, extracted core).
tran 10p 1u 0.6u 20p
linearize v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_pin) i(vidd) v(xdut.x) v(xdut.bypass)
let vod = v(outp) - v(outn)
let vemf = v(xsurroundings.xsource.emf)
let vdd = v(vdd_pin)
let idd = i(vidd)
wrdata function.txt vod vemf vdd idd

* Print the drift between the last two 200 ns spans
let half = floor(length(vemf)/2)
let last = length(vemf) - 1
let vx_drift = (mean(v(xdut.x)[half,last]) - mean(v(xdut.x)[0,half-1]))*1000
let idd_drift = (mean(idd[half,last]) - mean(idd[0,half-1]))*1e6
echo "vx_drift_mv = $&vx_drift"
echo "idd_drift_ua = $&idd_drift"

* Print the filter bypass at the end, near 0 V once released
let bypass = v(xdut.bypass)
let bypass_end_v = bypass[length(bypass) - 1]
echo "bypass_end_v = $&bypass_end_v"
.endc

.end
