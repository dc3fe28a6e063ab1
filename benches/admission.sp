admission: arm in mid-pulse, a pulse during a conversion, a pulse after the reads, two conversions
.include spice/tdc_ring.spice
.include spice/tdc_macro.spice
.include spice/lap_counter_cosim.spice
.option klu

* The counter's XSPICE devices would lower trtol to 1 for the whole deck.
.option trtol=7 xtrtol=7

* The trimmed code of each supply, where convert's search starts
.include benches/trimmed_code.spice
.param code={trimmed_code}
.param level=4

.param width_second=0.3n
.param width_stray=1n
.param width_first=0.2n

* Sequencer timeline on a 50 MHz clock with edges at k*20 ns. The reads stand
* for the first edges after busy falls, placed for up to 10 laps of the 0.2 ns pulse and
* 13 of the 0.3 ns one, later at ss where the loop is slowest. The deck prints their
* margins.
.param slow={vdd < 1.14 ? 1 : 0}
.param t_arm1=40n t_first=61n t_extra=71n
.param wait_first={59n + 20n*slow}
.param wait_second={79n + 20n*slow}
.param t_read1={t_first + wait_first}
.param t_read2={t_read1 + 20n}
.param t_late={t_read2 + 5n}
.param t_drop={t_read2 + 20n}
.param t_clear={t_drop + 20n}
.param t_arm2={t_clear + 20n}
.param t_second={t_arm2 + 21n}
.param t_read3={t_second + wait_second}
.param t_read4={t_read3 + 20n}
.param t_end={t_read4 + 1n}
.csparam code={code}
.csparam t_arm1={t_arm1}
.csparam t_first={t_first}
.csparam t_read1={t_read1}
.csparam t_read2={t_read2}
.csparam t_clear={t_clear}
.csparam t_arm2={t_arm2}
.csparam t_second={t_second}
.csparam t_read3={t_read3}
.csparam t_read4={t_read4}
.csparam t_end={t_end}

* supply and static inputs
vsupply VDD 0 {vdd}
vtrim4 trim4_source 0 {vdd*floor(code/16)}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vdth3 dth3_source 0 {vdd*floor(level/8)}
vdth2 dth2_source 0 {vdd*(floor(level/4)-2*floor(level/8))}
vdth1 dth1_source 0 {vdd*(floor(level/2)-2*floor(level/4))}
vdth0 dth0_source 0 {vdd*(level-2*floor(level/2))}
rdth3 dth3_source dth3 1k
rdth2 dth2_source dth2 1k
rdth1 dth1_source dth1 1k
rdth0 dth0_source dth0 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* reference: 10 uA sink with its 1 Mohm and 5 pF
iiref iref 0 10u
rref iref 0 1meg
cref iref 0 5p

* sequencer outputs
* d_cosim sees no edge at time zero, so clear_n starts high and falls at 1 ns. The
* detector's one-shot can start from a metastable operating point and then fires once in
* the first few ns, which the clear hides and the deck reports as start_laps.
* arm waits until 40 ns, so that busy has fallen again by then.
vclear clear_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 {t_arm1} 0 {t_arm1+50p} {vdd}
+ {t_clear} {vdd} {t_clear+50p} 0 {t_arm2} 0 {t_arm2+50p} {vdd})
rclear clear_source clear_n 1k
vrun run_source 0 pwl(0 0 {t_arm1} 0 {t_arm1+50p} {vdd}
+ {t_drop} {vdd} {t_drop+50p} 0 {t_arm2} 0 {t_arm2+50p} {vdd})
rrun run_source run 1k
varm arm_source 0 pwl(0 0 {t_arm1} 0 {t_arm1+50p} {vdd}
+ {t_drop} {vdd} {t_drop+50p} 0 {t_arm2} 0 {t_arm2+50p} {vdd})
rarm arm_source arm 1k

* pulse source: 1 ns across arm's rise, the first pulse, a stray one during the
* conversion and one after the reads, then the second conversion's pulse
* The strays are 1 ns wide so that an admitted one would give laps at every corner.
vpulse pulse_source 0 pwl(0 0
+ {t_arm1-0.5n} 0 {t_arm1-0.45n} {vdd} {t_arm1+0.5n} {vdd} {t_arm1+0.55n} 0
+ {t_first} 0 {t_first+50p} {vdd} {t_first+width_first} {vdd} {t_first+width_first+50p} 0
+ {t_extra} 0 {t_extra+50p} {vdd} {t_extra+width_stray} {vdd} {t_extra+width_stray+50p} 0
+ {t_late} 0 {t_late+50p} {vdd} {t_late+width_stray} {vdd} {t_late+width_stray+50p} 0
+ {t_second} 0 {t_second+50p} {vdd} {t_second+width_second} {vdd} {t_second+width_second+50p} 0)
rpulse pulse_source pulse 50

* macro, d_cosim counter, sequencer inputs on busy and taken
xdut VDD 0 pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run dth3 dth2 dth1 dth0 lap busy taken vdd_sw tdc_macro
xcounter lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 vdd_sw 0 lap_counter_cosim
xbusy_input busy_seen busy VDD 0 sg13g2_buf_1
xtaken_input taken_seen taken VDD 0 sg13g2_buf_1

.control
let missing = 0
rusage cputime

* Only which pulses enter and what is counted are judged here, so the step is three
* times the convert bench's. At tt a 20 ps step gives the same counts and margins.
foreach mode 0
  save v(vdd) v(pulse) v(arm) v(lap) v(busy) v(taken) v(xdut.loop) v(xdut.xring.stage0)
  save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  tran 30p $&t_end 0 30p
  rusage cputime

  let supply = -1
  meas tran supply find v(vdd) at=0.5n > /dev/null
  let half = supply / 2

  * idle ring before arm rises
  let start_idle = 1
  let settled = t_arm1 - 0.5n
  foreach node xdut.loop lap busy taken
    let level = -1
    meas tran level find v($node) at=$&settled > /dev/null
    if level < -0.5
      let missing = missing + 1
    end
    if level > 0.1 * supply
      let start_idle = 0
    end
  end

  * rising edges of lap, for counting inside windows
  let high = v(lap) gt half
  let last = length(high) - 1
  let before_last = last - 1
  let rising = high[1,last] gt high[0,before_last]
  let edge_time = time[1,last]

  * count, busy and taken at each sample: before the first pulse, the reads,
  * before the clear, after the clear
  let times = vector(7)
  let times[0] = t_first - 1n
  let times[1] = t_read1
  let times[2] = t_read2
  let times[3] = t_clear - 1n
  let times[4] = t_arm2 - 1n
  let times[5] = t_read3
  let times[6] = t_read4
  let samples = 7
  let counts = vector(7) * 0
  let busy_levels = vector(7) * 0
  let taken_levels = vector(7) * 0
  let k = 0
  while k < samples
    let sample_time = times[k]
    let count = 0
    let weight = 1
    let clean = 1
    foreach bit 0 1 2 3 4 5 6 7
      let level = -1
      meas tran level find v(q$bit) at=$&sample_time > /dev/null
      if level < -0.5
        let missing = missing + 1
      end
      if level > 0.2 * supply and level < 0.8 * supply
        let clean = 0
      end
      let count = count + weight * (level gt half)
      let weight = weight * 2
    end
    if clean = 0
      let count = -1
    end
    let counts[k] = count
    let level = -1
    meas tran level find v(busy) at=$&sample_time > /dev/null
    let busy_levels[k] = level
    let level = -1
    meas tran level find v(taken) at=$&sample_time > /dev/null
    let taken_levels[k] = level
    let k = k + 1
  end

  * cases
  if $mode = 0

    * case 1: arm rises inside a pulse
    let start_laps = floor(mean(rising * (edge_time le t_arm1)) * length(rising) + 0.5)
    let midpulse_laps = floor(mean(rising * (edge_time gt t_arm1) * (edge_time le times[0])) * length(rising) + 0.5)
    let window_end = times[0]
    let taken_peak = -1
    meas tran taken_peak max v(taken) from=0 to=$&window_end > /dev/null
    if taken_peak < -0.5
      let missing = missing + 1
    end
    let midpulse_taken = taken_peak gt half
    let entry_peak = -1
    meas tran entry_peak max v(xdut.xring.stage0) from=0 to=$&window_end > /dev/null
    if entry_peak < -0.5
      let missing = missing + 1
    end
    let midpulse_entered = entry_peak gt half
    let count_before = counts[0]
    let count_first = counts[1]
    let laps_first = floor(mean(rising * (edge_time gt times[0]) * (edge_time le times[1])) * length(rising) + 0.5)
    let taken_first = taken_levels[1] gt half
    let case1_pass = 0
    if midpulse_laps = 0 and midpulse_taken = 0 and midpulse_entered = 0 and count_before = 0 and taken_first = 1 and count_first > 0 and laps_first = count_first
      let case1_pass = 1
    end

    * case 2: a pulse while busy is high
    let t_pulse = -1
    meas tran t_pulse when v(pulse)=$&half rise=3 > /dev/null
    let level = -1
    meas tran level find v(busy) at=$&t_pulse > /dev/null
    let second_pulse_busy = level gt half
    if t_pulse < 0 or level < -0.5
      let missing = missing + 1
    end

    * Without a lap busy never rises, and the margin runs from the pulse.
    let busy_fall = t_first
    let busy_peak = -1
    meas tran busy_peak max v(busy) from=$&t_first to=$&t_clear > /dev/null
    if busy_peak > half
      let busy_fall = -1
      meas tran busy_fall when v(busy)=$&half fall=1 td=$&t_first > /dev/null
    end
    if busy_peak < -0.5 or busy_fall < 0
      let missing = missing + 1
    end
    let first_read_margin_ns = (t_read1 - busy_fall) * 1e9
    * A stray 1 ns pulse that entered would add about 45 laps to the 0.2 ns pulse's
    * 4 to 12, so more than 20 counts means it entered.
    let second_pulse_extra_laps = count_first gt 20
    let first_reads_agree = counts[2] eq count_first
    let first_reads_idle = (busy_levels[1] lt half) * (busy_levels[2] lt half)
    let case2_pass = 0
    if second_pulse_busy = 1 and count_first > 0 and second_pulse_extra_laps = 0 and first_reads_agree = 1 and first_reads_idle = 1
      let case2_pass = 1
    end

    * case 3: a pulse after the reads, arm still high
    let t_pulse = -1
    meas tran t_pulse when v(pulse)=$&half rise=4 > /dev/null
    let level = -1
    meas tran level find v(busy) at=$&t_pulse > /dev/null
    let late_pulse_busy = level gt half
    let level = -1
    meas tran level find v(arm) at=$&t_pulse > /dev/null
    let late_pulse_armed = level gt half
    if t_pulse < 0 or level < -0.5
      let missing = missing + 1
    end
    let window_start = times[2]
    let window_end = times[3]
    let entry_peak = -1
    meas tran entry_peak max v(xdut.xring.stage0) from=$&window_start to=$&window_end > /dev/null
    if entry_peak < -0.5
      let missing = missing + 1
    end
    let after_reads_entered = entry_peak gt half
    let after_reads_laps = floor(mean(rising * (edge_time gt times[2]) * (edge_time le times[3])) * length(rising) + 0.5)
    let after_reads_count_change = counts[3] - counts[2]
    let case3_pass = 0
    if late_pulse_busy = 0 and late_pulse_armed = 1 and after_reads_entered = 0 and after_reads_laps = 0 and after_reads_count_change = 0 and counts[3] > -1
      let case3_pass = 1
    end

    * case 4: drop arm and run, clear, arm again, second conversion
    let arm_fall = -1
    meas tran arm_fall when v(arm)=$&half fall=1 > /dev/null
    let taken_fall = -1
    meas tran taken_fall when v(taken)=$&half fall=1 > /dev/null
    let busy_fall = t_second
    let busy_peak = -1
    meas tran busy_peak max v(busy) from=$&t_second to=$&t_read3 > /dev/null
    if busy_peak > half
      let busy_fall = -1
      meas tran busy_fall when v(busy)=$&half fall=1 td=$&t_second > /dev/null
    end
    if arm_fall < 0 or taken_fall < 0 or busy_peak < -0.5 or busy_fall < 0
      let missing = missing + 1
    end
    let taken_fall_ns = (taken_fall - arm_fall) * 1e9
    let second_read_margin_ns = (t_read3 - busy_fall) * 1e9
    let count_cleared = counts[4]
    let taken_cleared = taken_levels[4] gt half
    let count_second = counts[5]
    let laps_second = floor(mean(rising * (edge_time gt times[4]) * (edge_time le times[5])) * length(rising) + 0.5)
    let taken_second = taken_levels[5] gt half
    let second_reads_idle = (busy_levels[5] lt half) * (busy_levels[6] lt half)
    let reads_agree = counts[6] eq count_second
    let case4_pass = 0
    if taken_fall_ns > 0 and taken_fall_ns < 100 and taken_cleared = 0 and count_cleared = 0
      if taken_second = 1 and count_second > 0 and laps_second = count_second and second_reads_idle = 1 and reads_agree = 1
        let case4_pass = 1
      end
    end

    if start_idle = 0 or missing > 0
      let case1_pass = 0
      let case2_pass = 0
      let case3_pass = 0
      let case4_pass = 0
    end
    let cases_failed = 4 - case1_pass - case2_pass - case3_pass - case4_pass

    echo code = $&code
    echo start_idle = $&start_idle
    echo measures_missing = $&missing
    echo start_laps = $&start_laps
    echo midpulse_laps = $&midpulse_laps
    echo midpulse_taken = $&midpulse_taken
    echo midpulse_entered = $&midpulse_entered
    echo count_before = $&count_before
    echo count_first = $&count_first
    echo laps_first = $&laps_first
    echo first_taken = $&taken_first
    echo first_read_margin_ns = $&first_read_margin_ns
    echo second_pulse_busy = $&second_pulse_busy
    echo second_pulse_extra_laps = $&second_pulse_extra_laps
    echo first_reads_agree = $&first_reads_agree
    echo after_reads_entered = $&after_reads_entered
    echo after_reads_laps = $&after_reads_laps
    echo after_reads_count_change = $&after_reads_count_change
    echo taken_fall_ns = $&taken_fall_ns
    echo count_cleared = $&count_cleared
    echo count_second = $&count_second
    echo laps_second = $&laps_second
    echo second_read_margin_ns = $&second_read_margin_ns
    echo reads_agree = $&reads_agree
    echo case1_pass = $&case1_pass
    echo case2_pass = $&case2_pass
    echo case3_pass = $&case3_pass
    echo case4_pass = $&case4_pass
    echo cases_failed = $&cases_failed
  end
end
.endc
.end
