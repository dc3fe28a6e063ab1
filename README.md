# abide-ring

abide-ring is a time-to-digital converter hard macro in IHP SG13G2 for the timing front
end of a battery-powered pulsed-laser range finder. It converts a pulse of 0.2 to 2 ns
into a count with an LSB of 17 to 25 ps after trim. The pulse recirculates in a ring of
32 pulse-shrinking elements and loses a bias-set width alpha on every lap, and a counter
tallies the laps until the pulse vanishes. A 5-bit current DAC trims alpha, and header
switches power the macro down between measurements.

```
 iref ─► tdc_bias_dac (on vdd_bias) ── vbias ─────────────────┐
 trim[4:0] ─┘                                                ▼ (to every element)
 pulse ─► tdc_inject ─► e1 ─► e2 ─► … ─► e32 ─┬─► tdc_lap_detect ─ lap, busy ─► lap_counter ─ count[7:0]
 arm, run ─┘  │ taken ▲                       │                                 ▲ clear_n
              │       └───────── loop ◄───────┘
 pd ─► tdc_header: vdd_sw for ring, detector and counter; vdd_bias for the DAC; iref and vbias clamped
```

Each shrink element is a pair of identical inverters with a series NMOS tail. The first
tail sits on vbias and slows the leading edge, and the second has its gate on vdd, so N
and P strength cancel between the two edges at every corner. The second tail is narrower,
which builds in a stretch of about 20 ps a lap, so the trim works on a starved part of
20 to 70 ps instead of trimming toward zero. The injection gate admits exactly one whole
pulse for each arm: it opens only after pulse has been seen low with arm high, and arm
low clears taken. It stretches the admitted pulse by a fixed amount, which keeps a 0.2 ns
input clear of the width at which the ring drops a pulse, and then shortens it by dth
units of a plain gate delay (dither levels 0 to 8, level 4 in every conversion so far).
Any fixed offset cancels in the two-point correction with Tref and Tref/2.

## Results

Figures from the schematic (no layout is drawn yet), from the last CI run of `signoff run
signoff/tdc.toml` and `make blocks`, and the named make targets. CPU seconds depend on the machine's load. "Spec" is
the specification's limit, "plan" a budget of the design plan.

| Figure | Spec | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| trim code (convert) | | 16 | 9 | 9 | 20 | 19 |
| N for 2 ns (convert) | 80 to 120 | 96 | 90 | 94 | 93 | 92 |
| N for 1 ns, 0.2 ns (convert) | | 46, 6 | 42, 4 | 44, 5 | 46, 7 | 45, 7 |
| LSB, ps (convert) | 17 to 25 | 20.0 | 20.8 | 20.0 | 21.3 | 21.3 |
| 0.2 ns count off the two-point line (convert) | at most 3 | 0 | 0.4 | 1 | 1.4 | 0.4 |
| predicted N for 2 ns against transistors, % (convert) | at most 3 | 5.2 | 5.6 | 4.3 | 4.3 | 4.3 |
| T_off, input-referred, ps (convert) | at most 120 (plan) | 62 | 101 | 83 | 36 | 33 |
| loop delay, ns (convert) | | 3.92 | 5.36 | 5.74 | 2.87 | 3.18 |
| largest step in N between codes, % (trim_step) | at most 15 | 11.8 | 18.7 | 19.9 | 8.7 | 9.4 |
| step across the 21.5 ps target, % (trim_step) | at most 8 (plan) | 9.2 | 16.0 | 16.2 | 6.3 | 8.9 |
| alpha at codes 0 and 31, ps (trim_step) | | 83.7, 1.4 | 65.9, -15.3 | 65.5, -16.0 | 94.3, 9.9 | 93.8, 9.4 |
| d(ln alpha)/d(vbias) at the trim point, 1/V (trim_step) | at most 20 (plan) | 13.7 | 21.0 | 20.7 | 12.3 | 12.7 |
| widest pulse held for a lap at code 31, ns (ring_hold) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.4 | 2.6 |
| 2.6 ns pulse: loop locked, busy high (ring_hold) | | no, yes | no, yes | no, yes | yes, yes | no, yes |
| pd release to ready, ns (wake) | at most 1000 | 638 | 831 | 811 | 735 | 793 |
| dither step, ps, and s/alpha (dither) | alpha/12 to alpha/4.5 (plan) | 3.0, 0.14 | 4.2, 0.19 | 5.4, 0.26 | 2.1, 0.09 | 2.2, 0.10 |
| references' mean against level 4, LSB (dither) | at most 0.05 (plan) | 0.015 | 0.089 | 0.068 | 0.007 | 0.002 |
| admission cases failed of 4 (admission) | | 0 | 0 | 0 | 0 | 0 |
| CPU time of the 2 ns conversion, s (convert) | at most 600 (plan) | 396 | 483 | 522 | 441 | 361 |

| Figure | Spec | Result |
|---|---|---|
| energy of one 2 ns conversion at tt, arm to the end of the slot (energy) | at most 400 pJ | 318.9 pJ: macro 295.0, kit-cell counter 24.0 |
| power-down current at ff_1p32V_70C (sleep) | at most 30 nA (stretch 10) | 14.5 nA, of which the counter's share of vdd_sw is 2.0 nA; iref pin 1 uV |
| sigma of one element's shrink, 300 samples at tt (`make element-sigma`) | | 1.00 ps, so 5.7 ps a lap for 32 elements |
| sigma of alpha, 16 macro samples at tt (`make sigma`) | 4.4 ps (plan) | 6.4 ps a lap |
| N for 2 ns at tt with a 5 ps step (`make half-step`) | within 1% of 10 ps (plan) | 94 against 96, 2.1% |

The trim step misses at both slow corners and the predicted count misses at every corner;
both are open and on the pending list (see doc/failures.rst). The dither is monotonic and
inside its window at tt and ff but not at the slow corners. ring_hold sweeps 2.0 to 3.0 ns
at code 31, so 3.0 means the whole sweep was held. The planted fault (edge devices left at
the symbol's default length) turns ring_hold into a miss at every corner, and `signoff run`
reports it caught. The last CI run took 36 minutes of wall time (the plan aims at 30) and 191.5 CPU minutes on 8 cores.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the counter, then converts a 2 ns, a 1 ns and a 0.2 ns pulse with the whole macro at tt_1p20V_27C (about 12 CPU minutes) |
| `make test` | builds everything and passes the tests: the measurement code's unit tests and the lap counter's RTL test |

`make sigma` runs 16 mismatch samples of alpha at a fixed code, `make element-sigma` 300
samples of one element, `make half-step` convert at half the maximum step, and `make
blocks` the dither and admission decks at every corner (both in CI), and `make block-decks`
the header and DAC decks alone, outside CI. `.ci/run` is the CI job.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part
of this repository. `signoff run signoff/tdc.toml` runs every bench at the five corners
and holds each figure to the specification's limits in signoff/tdc.limits.toml. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells as schematics, and device symbols that carry junction areas |
| spice | tdc_ring and tdc_macro above the leaf cells, and the lap counter's d_cosim wrapper |
| rtl | lap counter and its testbench |
| benches | ngspice decks, and the scripts of the convert and energy commands and of the ring_hold and trim_step decks |
| tools | measurement code, the counter's synthesis script and the script that draws the bias DAC |
| doc | design review and design failures |
| tests | unit tests of the measurement code, their input cases, and the planted fault |
| signoff | configuration, the locked limits and the pending list |

Tools used: ngspice 45, xschem, Icarus Verilog, Yosys, Python 3 with numpy and scipy,
and the IHP SG13G2 PDK under PDK_ROOT.
