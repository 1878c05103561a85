SENBAL two-tone bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1 tone=0

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings tone1={tone} tone2={tone} freq1=1g freq2=1.05g
+ range_high={range_high}

.save v(outp) v(outn) v(xsurroundings.xsource.emf)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Set the upper tone levels in dBm per tone
* The rail ripple puts a 100 MHz sideband of the 1.05 GHz tone exactly on 0.95 GHz. It grows
* only linearly with the tones, so the levels are kept high enough for IM3 to stand well above it.
let level_high = -24
let level_low = -20

foreach high 1 0
  if $high = 1
    set range = high
    let level = level_high
  else
    set range = low
    let level = level_low
  end

  * Record two levels 6 dB apart
  foreach step 1 2
    let amplitude = sqrt(8*50*1e-3*10^((level - 6*($step - 1))/10))
    alterparam range_high=$high
    alterparam tone=$&amplitude
    reset
    tran 5p 120n 0 5p
    linearize v(outp) v(outn) v(xsurroundings.xsource.emf)
    let vod = v(outp) - v(outn)
    let vemf = v(xsurroundings.xsource.emf)
    wrdata iip3_{$range}_{$step}.txt vod vemf
    destroy all
  end
end

* Record the floor with the tones off
alterparam range_high=1
alterparam tone=0
reset
tran 5p 120n 0 5p
linearize v(outp) v(outn) v(xsurroundings.xsource.emf)
let vod = v(outp) - v(outn)
let vemf = v(xsurroundings.xsource.emf)
wrdata iip3_off.txt vod vemf
.endc

.end
