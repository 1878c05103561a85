SENBAL blocker bench
.include {header}
.include {cells}
.include {benches}/env.spice
.include {card}

.param blocker=0 weak=0 clock_delay=1n

* Drive the input with two blockers and two weak tones from 50 ohm
.subckt four_tone_source pin params: blocker=0 weak=0
vblocker1 emf second dc 0 sin(0 {blocker} {blocker_1})
vblocker2 second third dc 0 sin(0 {blocker} {blocker_2})
vweak1 third fourth dc 0 sin(0 {weak} {weak_1})
vweak2 fourth 0 dc 0 sin(0 {weak} {weak_2})
rsource emf pin 50
.ends four_tone_source

* Place the fitted model
ndut rfin outp outn range vdd_rail 0 senbal_fitted

* Place the surroundings
xsource rfin four_tone_source blocker={blocker} weak={weak}
xrail vdd_rail supply_rail
xrange range vdd_rail range_tie high={range_high}
xaggressor vdd_rail aggressor delay={clock_delay}
xloadp outp vdd_rail mixer_load
xloadn outn vdd_rail mixer_load

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set prefix = {prefix}
save v(outp) v(outn) v(xsource.emf)

* Record the comb floor and the weak tones alone
foreach on 0 1
  if $on = 1
    set record = weak
    alterparam weak={weak_emf}
  else
    set record = floor
    alterparam weak=0
  end
  alterparam blocker=0
  reset
  tran {step} {stop} {start} {step}
  linearize v(outp) v(outn) v(xsource.emf)
  let vod = v(outp) - v(outn)
  let vemf = v(xsource.emf)
  wrdata {$prefix}_{$record}.txt vod vemf
  echo "record {$prefix}_{$record} written"
  destroy all
end

* Record the blockers alone, then with the weak tones
foreach level {levels}
  let blocker = sqrt(8*50*1e-3*10^($level/10))
  foreach on 0 1
    alterparam blocker=$&blocker
    if $on = 1
      set record = both
      alterparam weak={weak_emf}
    else
      set record = blockers
      alterparam weak=0
    end
    reset
    tran {step} {stop} {start} {step}
    linearize v(outp) v(outn) v(xsource.emf)
    let vod = v(outp) - v(outn)
    let vemf = v(xsource.emf)
    wrdata {$prefix}_{$record}_{$level}.txt vod vemf
    echo "record {$prefix}_{$record}_{$level} written"
    destroy all
  end
end
.endc

.end
