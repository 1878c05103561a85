SENBAL linearity bench
.include {header}
.include {cells}
.include {benches}/env.spice
.include {card}

.param tone1=0 tone2=0 clock_delay=1n

* Place the fitted model
ndut rfin outp outn range vdd_rail 0 senbal_fitted

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings tone1={tone1} tone2={tone2}
+ freq1=1g freq2=1.05g range_high={range_high} clock_delay={clock_delay}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set prefix = {prefix}
save v(outp) v(outn) v(rfin) v(xsurroundings.xsource.emf) v(vdd_rail)

* Record the comb floor
alterparam tone1=0
alterparam tone2=0
alterparam clock_delay=1n
reset
tran {step} {stop} 0 {step}
linearize v(outp) v(outn) v(rfin) v(xsurroundings.xsource.emf) v(vdd_rail)
let vod = v(outp) - v(outn)
let vin = v(rfin)
let vemf = v(xsurroundings.xsource.emf)
let vrail = v(vdd_rail)
wrdata {$prefix}_floor.txt vod vin vemf vrail
echo "record {$prefix}_floor written"
destroy all

* Record one tone, then two tones placed and with the clock half a period later
foreach level {levels}
  foreach kind 0 1 2
    let amplitude = sqrt(8*50*1e-3*10^($level/10))
    alterparam tone1=$&amplitude
    if $kind = 0
      set record = single_{$level}
      alterparam tone2=0
      alterparam clock_delay=1n
    end
    if $kind = 1
      set record = tones_{$level}
      alterparam tone2=$&amplitude
      alterparam clock_delay=1n
    end
    if $kind = 2
      set record = tones_{$level}_delayed
      alterparam tone2=$&amplitude
      alterparam clock_delay=6n
    end
    reset
    tran {step} {stop} 0 {step}
    linearize v(outp) v(outn) v(rfin) v(xsurroundings.xsource.emf) v(vdd_rail)
    let vod = v(outp) - v(outn)
    let vin = v(rfin)
    let vemf = v(xsurroundings.xsource.emf)
    let vrail = v(vdd_rail)
    wrdata {$prefix}_{$record}.txt vod vin vemf vrail
    echo "record {$prefix}_{$record} written"
    destroy all
  end
end
.endc

.end
