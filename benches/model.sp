SENBAL model bench
.include {header}
.include {netlist}
.include {circuits}/senbal.spice
.include {benches}/env.spice
{model}

.param range_high=1 tone=0 clock_delay=1n

* Place the device under test
{dut}

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings source_acmag=1 tone1={tone} tone2={tone}
+ freq1=1g freq2=1.05g range_high={range_high} clock_delay={clock_delay}

* Inject at each output for its impedance
iinjectp 0 outp dc 0 ac 0
iinjectn 0 outn dc 0 ac 0

* Drive one mixer load alone for its admittance
vlone_rail lone_rail 0 dc {vdd}
vlone lone 0 dc 0 ac 1
xlone lone lone_rail mixer_load

.control
{osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set prefix = {prefix}

foreach high 1 0
  if $high = 1
    set range = high
    let level = -30
  else
    set range = low
    let level = -26
  end
  alterparam range_high=$high
  alterparam tone=0
  alterparam clock_delay=1n
  reset

  * Print the operating point
  op
  let vcm = (v(outp) + v(outn))/2
  let vod = v(outp) - v(outn)
  let idd = -i(v.xsurroundings.xrail.vsupply)
  let vpin = v(vdd_rail)
  echo "{$prefix}_{$range}_vcm_v = $&vcm"
  echo "{$prefix}_{$range}_vod_v = $&vod"
  echo "{$prefix}_{$range}_idd_a = $&idd"
  echo "{$prefix}_{$range}_vdd_v = $&vpin"
  set common = "$&vcm"
  destroy all

  * Sweep the signal path
  ac lin 300 10meg 3g
  let vin = v(rfin)
  let vop = v(outp)
  let von = v(outn)
  let iin = -i(v.xsurroundings.xsource.vemf)
  wrdata {$prefix}_ac_{$range}.txt vin vop von iin
  destroy all

  * Drive each output from a current source with the input at rest
  alter @v.xsurroundings.xsource.vemf[acmag] = 0
  alter @iinjectp[acmag] = 1
  ac lin 300 10meg 3g
  let vop = v(outp)
  let von = v(outn)
  wrdata {$prefix}_outp_{$range}.txt vop von
  destroy all
  alter @iinjectp[acmag] = 0
  alter @iinjectn[acmag] = 1
  ac lin 300 10meg 3g
  let vop = v(outp)
  let von = v(outn)
  wrdata {$prefix}_outn_{$range}.txt vop von
  destroy all
  alter @iinjectn[acmag] = 0

  * Sweep the supply path
  alter @v.xsurroundings.xrail.vsupply[acmag] = 1
  ac dec 40 1meg 3g
  let vdd = v(vdd_rail)
  let vop = v(outp)
  let von = v(outn)
  wrdata {$prefix}_supply_{$range}.txt vdd vop von
  destroy all
  alter @v.xsurroundings.xrail.vsupply[acmag] = 0

  * Sweep one mixer load at the output's common-mode level
  alter vlone dc = $common
  ac lin 300 10meg 3g
  let vload = v(lone)
  let iload = -i(vlone)
  wrdata {$prefix}_load_{$range}.txt vload iload
  destroy all

  * Record two tones, placed and with the clock half a period later
  let amplitude = sqrt(8*50*1e-3*10^(level/10))
  foreach delayed 0 1
    if $delayed = 1
      set record = {$prefix}_tones_{$range}_delayed
      alterparam clock_delay=6n
    else
      set record = {$prefix}_tones_{$range}
      alterparam clock_delay=1n
    end
    alterparam tone=$&amplitude
    reset
    tran 5p 60n 0 5p
    linearize v(outp) v(outn) v(xsurroundings.xsource.emf) v(vdd_rail)
    let vod = v(outp) - v(outn)
    let vemf = v(xsurroundings.xsource.emf)
    let vrail = v(vdd_rail)
    wrdata {$record}.txt vod vemf vrail
    destroy all
  end
end
.endc

.end
