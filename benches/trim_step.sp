trim step: alpha of the ring at codes 0 and 31 and across the window of N, laps 1 and 2 of a 1 ns pulse
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.include benches/ring_settings.spice
.option klu

.param code=0 level=4
.csparam half={vdd/2}
* Two laps at code 0, the slowest loop, from the supply (loop delay at code 0
* about 4 ns at 1.2 V).
.param delay={vdd < 1.14 ? 6.1n : (vdd > 1.26 ? 3.5n : 4.1n)}
.csparam stop={2.5n + 2.1*delay + 1.5n}
.include benches/macro_fixture.spice
vpulse pulse_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0)
rpulse pulse_source pulse 50

* The ends first, then down from a start code until N = 2000 ps / alpha falls below 75,
* then up from it until N passes 125 or the ring stretches. A code already run is reused.
* The start is where the chord between the ends crosses the 22.5 ps target, which lies
* inside the window on the schematic ring and on the extraction alike, so every code that
* the walk runs is one that the step needs, whichever view the deck is handed.
.control
save v(xdut.loop) v(xdut.vbias)
let alpha_high = 2000 / 75
let alpha_low = 2000 / 125
let alpha = vector(32) * 0
let ran = vector(32) * 0
let runs = 0
let next = 0
let phase = 0
* Made before the first run, so that it lives in the constant plot and not in a run's
* plot, which the next run replaces
let start = 0

repeat 40
  set code = "$&next"
  if ran[next] eq 0
    if runs >= 32
      echo trim_step: more than 32 runs
      quit 1
    end
    alterparam code = $code
    reset
    tran $&max_step $&stop 0 $&max_step

    * A failed meas keeps its last value, so each starts from -1.
    let rise1 = -1
    let fall1 = -1
    let rise2 = -1
    let fall2 = -1
    let vbias = -1
    meas tran rise1 when v(xdut.loop)=$&half rise=1
    meas tran fall1 when v(xdut.loop)=$&half fall=1
    meas tran rise2 when v(xdut.loop)=$&half rise=2
    meas tran fall2 when v(xdut.loop)=$&half fall=2
    meas tran vbias find v(xdut.vbias) at=2n
    if rise1 <= 0 or fall1 <= rise1 or rise2 <= fall1 or fall2 <= rise2 or vbias <= 0
      echo trim_step: laps 1 and 2 not measured at code $code
      quit 1
    end

    let lapped = ((fall1 - rise1) - (fall2 - rise2)) * 1e12
    let gap = (rise2 - rise1) * 1e9
    echo "trim_row $code $&lapped $&vbias $&gap"
    let alpha[next] = lapped
    let ran[next] = 1
    let runs = runs + 1
  end

  * next code
  let value = alpha[next]
  if phase eq 0
    let next = 31
    let phase = 1
  else
    if phase eq 1
      if alpha[0] > alpha[31]
        let start = floor(31 * (alpha[0] - 22.5) / (alpha[0] - alpha[31]) + 0.5)
      end
      if start < 0
        let start = 0
      end
      if start > 31
        let start = 31
      end
      let next = start
      let phase = 2
    else
      if phase eq 2
        if value > alpha_high or next eq 0
          let next = start
          let phase = 3
        else
          let next = next - 1
        end
      else
        if value < alpha_low or next eq 31
          let phase = 4
          break
        end
        let next = next + 1
      end
    end
  end
end

if phase ne 4
  echo trim_step: the walk did not end
  quit 1
end
.endc
.end
