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
xsurroundings rfin outp outn range vdd_rail surroundings source_acmag=1

* Every vector is saved, because .save leaves the noise analysis with nothing to write.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the source resistor at 290 K
* ngspice takes an instance temp= on a resistor as an offset from the circuit temperature
* in its noise, so the offset is set through dtemp from the corner temperature instead.
op
let source_offset = 16.85 - @r.xsurroundings.xsource.rsource[temp]
alter @r.xsurroundings.xsource.rsource[dtemp] = source_offset
let source_kelvin = @r.xsurroundings.xsource.rsource[temp] + @r.xsurroundings.xsource.rsource[dtemp] + 273.15
echo "source_noise_temp_k = $&source_kelvin"

* Write each device's noise at 1 and 2.4 GHz
* This run comes first, so its spectra are plot noise1 and those of the sweep are noise3.
noise v(outp,outn) v.xsurroundings.xsource.vemf lin 2 1g 2.4g 1
setplot noise1
set filetype=ascii
write noise_terms.raw

* Sweep the high range
noise v(outp,outn) v.xsurroundings.xsource.vemf lin 41 0.4g 2.4g
setplot noise3
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
