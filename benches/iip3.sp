SENBAL two-tone bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1 tone=0 clock_delay=1n

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings tone1={tone} tone2={tone} freq1=1g freq2=1.05g
+ range_high={range_high} clock_delay={clock_delay}

.save v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_rail)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Set the upper tone levels in dBm per tone
* A single 1.05 GHz tone compresses the gain by 1 dB at -15.7 dBm (high) and -12.3 dBm (low)
* at slow_cold, the lowest of the four corners (tt -13.5 and -9.8), in the short runs of
* scratch_comp on the schematic. The upper levels stay at least 13.7 dB below that.
let level_high = -30
let level_low = -26

foreach high 1 0
  if $high = 1
    set range = high
    let level = level_high
  else
    set range = low
    let level = level_low
  end

  * Record two levels 6 dB apart, each with the clock as placed and half a period later
  * The rail ripple mixes the 1.05 GHz tone onto 0.95 GHz. In the delayed record that
  * sideband is in antiphase, so the measurement cancels it by adding the two spectra.
  foreach step 1 2
    let amplitude = sqrt(8*50*1e-3*10^((level - 6*($step - 1))/10))
    foreach delayed 0 1
      if $delayed = 1
        set record = iip3_{$range}_{$step}_delayed
        alterparam clock_delay=6n
      else
        set record = iip3_{$range}_{$step}
        alterparam clock_delay=1n
      end
      alterparam range_high=$high
      alterparam tone=$&amplitude
      reset

      * Keep 40 ns for the FFT after 20 ns of settling
      * Steps of at most 10 ps give 95 to 100 points in a tone period and half the run time
      * of 5 ps, against which both IIP3 figures moved by 0.02 dB or less at tt and slow_cold
      * (signoff sim of this bench, extracted core).
      tran 5p 60n 0 10p
      linearize v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_rail)
      let vod = v(outp) - v(outn)
      let vemf = v(xsurroundings.xsource.emf)
      let vrail = v(vdd_rail)
      wrdata {$record}.txt vod vemf vrail
      destroy all
    end
  end
end

* Record the floor with the tones off
alterparam range_high=1
alterparam tone=0
alterparam clock_delay=1n
reset
tran 5p 60n 0 10p
linearize v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_rail)
let vod = v(outp) - v(outn)
let vemf = v(xsurroundings.xsource.emf)
let vrail = v(vdd_rail)
wrdata iip3_off.txt vod vemf vrail
.endc

.end
