SENBAL noise bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

* Keep the Sparse solver, because KLU breaks .noise
.options sparse

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsource rfin rf_source acmag=1
xrail vdd_rail supply_rail
xrange range vdd_rail range_tie high=1
xaggressor vdd_rail aggressor
xloadp outp vdd_rail mixer_load
xloadn outn vdd_rail mixer_load

* Every vector is saved, because .save leaves the noise analysis with nothing to write.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the source resistor at 290 K
* ngspice takes an instance temp= on a resistor as an offset from the circuit temperature
* in its noise, so the offset is set through dtemp from the corner temperature instead.
op
let source_offset = 16.85 - @r.xsource.rsource[temp]
alter @r.xsource.rsource[dtemp] = source_offset
let source_kelvin = @r.xsource.rsource[temp] + @r.xsource.rsource[dtemp] + 273.15
echo "source_noise_temp_k = $&source_kelvin"

* Sweep the high range
noise v(outp,outn) v.xsource.vemf lin 41 0.4g 2.4g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
