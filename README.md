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

Figures from the schematic (no layout is drawn yet). Unless a make target is named, they
come from the last CI run (`signoff run signoff/tdc.toml`, `make blocks` and `make
dac-spread`). "Spec" is the specification's limit, "plan" a budget of the design plan.
Every run that gives N or feeds the model uses the same simulator settings (trap, reltol
1e-4, 10 ps maximum step, in benches/ring_settings.spice), chosen by the settings study in
doc/failures.rst.

| Figure | Spec | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| trim code (convert) | | 16 | 9 | 9 | 20 | 19 |
| N for 2 ns (convert) | 80 to 120 | 94 | 90 | 94 | 94 | 92 |
| N for 1 ns, 0.2 ns (convert) | | 46, 6 | 42, 4 | 44, 5 | 46, 7 | 45, 7 |
| LSB, ps (convert) | 17 to 25 | 20.8 | 20.8 | 20.0 | 20.8 | 21.3 |
| 0.2 ns count off the two-point line (convert) | at most 3 | 1.6 | 0.4 | 1 | 0.6 | 0.4 |
| model's count for 2 ns from short runs (convert) | | 94.4 | 91.3 | 95.7 | 93.9 | 91.8 |
| model against transistors, % (convert) | at most 3 | 0.40 | 1.46 | 1.80 | 0.09 | 0.23 |
| first-lap widening at 2, 1, 0.2 ns, ps (convert) | | 256, 210, 158 | 310, 257, 197 | 359, 305, 244 | 197, 159, 112 | 229, 189, 141 |
| its departure at 0.2 ns from the line, ps (convert) | at most 5 (plan) | -15.5 | -17.6 | -16.9 | -16.1 | -14.9 |
| T_off from the 0.2 ns short run, ps (convert) | at most 120 (plan) | 61 | 101 | 83 | 38 | 34 |
| loop delay, ns (convert) | | 3.91 | 5.35 | 5.73 | 2.86 | 3.17 |
| largest step in N between codes, % (trim_step) | at most 15 | 10.6 | 18.5 | 18.9 | 7.9 | 8.6 |
| step across the 21.5 ps target, % (trim_step) | at most 8 (plan) | 10.3 | 16.6 | 15.6 | 7.9 | 6.2 |
| alpha at codes 0 and 31, ps (trim_step) | | 84.0, 1.5 | 66.0, -15.6 | 65.5, -16.1 | 93.7, 9.6 | 93.9, 9.0 |
| d(ln alpha)/d(vbias) at the trim point, 1/V (trim_step) | at most 20 (plan) | -14.6 | -21.0 | -20.9 | -12.7 | -10.5 |
| widest pulse held for a lap at code 31, ns (ring_hold) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.4 | 2.6 |
| 2.6 ns pulse: loop locked, busy high (ring_hold) | | no, yes | no, yes | no, yes | yes, yes | no, yes |
| pd release to ready, ns (wake) | at most 1000 | 638 | 831 | 811 | 735 | 793 |
| dither step, ps, and s/alpha (dither, `make blocks-all`) | alpha/12 to alpha/4.5 (plan) | 3.1, 0.14 | 4.1, 0.19 | 5.4, 0.26 | 2.1, 0.09 | 2.2, 0.10 |
| references' mean against level 4, LSB (dither, `make blocks-all`) | at most 0.05 (plan) | 0.015 | 0.086 | 0.070 | 0.005 | 0.003 |
| admission cases failed of 4 (admission, `make blocks-all`) | | 0 | 0 | 0 | 0 | 0 |
| random error estimate from .noise, LSB (`make edge-noise`) | at most 0.5 | 0.40 | 0.53 | 0.67 | 0.23 | 0.31 |
| width sigma after 8 noisy elements, seeded transient against that estimate, ps (`make noise-check`) | | 0.387 against 0.442 | | 0.623 against 0.748 | | |
| DAC on 8 mismatch samples: monotonic, largest current step, % (`make dac-spread`) | | yes, 6.1 to 6.4 | yes, 6.1 to 6.4 | yes, 6.1 to 6.4 | yes, 6.1 to 6.4 | yes, 6.1 to 6.4 |
| CPU time of the 2 ns conversion, s (convert) | at most 600 (plan) | 359 | 443 | 484 | 275 | 292 |

| Figure | Spec | Result |
|---|---|---|
| energy of one 2 ns conversion at tt, arm to the end of the slot (energy) | at most 400 pJ | 313.8 pJ: macro 290.6, kit-cell counter 23.2 |
| power-down current at ff_1p32V_70C (sleep) | at most 30 nA (stretch 10) | 14.5 nA |
| sigma of one element's shrink, 300 samples at tt (`make element-sigma`, gear settings) | | 1.00 ps, so 5.7 ps a lap for 32 elements |
| sigma of alpha, 16 macro samples at tt (`make sigma`, gear settings) | 4.4 ps (plan) | 6.4 ps a lap |
| N for 2 ns at half the step, 5 ps (`make half-step`) | within 1% (plan) | 94 at tt as at 10 ps; 93 at ff_1p32V_0C against 94 (1.06%, alpha 0.4% apart) |

The trim step misses at both slow corners, the first lap's departure misses its plan budget
at every corner, the half-step count moves by one count at ff_1p32V_0C, and the edge-noise
estimate is over 0.5 LSB at both slow corners; each is open and on the pending list (see
doc/failures.rst). The seeded transient of `make noise-check` measures 0.83 to 0.88 of the edge-noise
estimate on eight elements, about the share of the rest noise that its noise law cannot carry
(doc/failures.rst). The dither is monotonic and inside its window at tt and ff but not at the
slow corners. ring_hold searches its grid of widths from 2.6 ns at code 31, so 3.0 means
that the widest width of the grid was held. The planted fault (edge devices left at the
symbol's default length) turns ring_hold into a miss at tt and at both fast corners (the
slow corners still hold 2.6 ns), and `signoff run` reports it caught. The dither and
admission figures at ss_1p08V_0C, ff_1p32V_0C and ff_1p32V_70C come from `make
blocks-all`, since CI runs those decks at tt and ss_1p08V_70C only.

The last CI run took 19 minutes of wall time and 102.1 CPU minutes on 8 cores: 94.1 for
`signoff run signoff/tdc.toml` (every bench at its corners and the planted fault), 7.3 for
`make blocks`, 0.6 for `make dac-spread` and 0.1 for the build and the tests. The run
before it, with the same figures, took 111.6, so the machine's load moves these by about
10%. The plan gives the schematic-level part 120 CPU minutes, which leaves about 10 to 18
for the slower extracted ring. convert, at 591 to 923 CPU s a corner, is 61 of the 94.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the counter, then converts a 2 ns, a 1 ns and a 0.2 ns pulse with the whole macro at tt_1p20V_27C (about 15 CPU minutes) |
| `make test` | builds everything and passes the tests: the measurement code's unit tests and the lap counter's RTL test |

Other targets run benches that CI does not, or not at every corner:

| Target | What it runs |
|---|---|
| `make blocks` | dither and admission at tt and ss_1p08V_70C (in CI) |
| `make blocks-all` | dither and admission at every corner |
| `make dac-spread` | the DAC's 32 levels on the 8 fixed mismatch samples at every corner (in CI) |
| `make edge-noise` | the random error estimate from .noise at every corner |
| `make noise-check` | the seeded transient check of that estimate on a chain of eight noisy elements, beside edge_noise, at tt and ss_1p08V_70C (about 30 CPU minutes) |
| `make entry` | convert's short runs alone at each corner's trimmed code: the first lap's widening, the gate's part of it and each lap's loss |
| `make settings-study` | the 2 ns conversion and the short runs under each simulator setting at tt and ff_1p32V_0C (about 4 CPU hours) |
| `make half-step` | convert at half the maximum step at tt and ff_1p32V_0C |
| `make sigma`, `make element-sigma` | 16 mismatch samples of alpha at a fixed code, 300 samples of one element |
| `make block-decks` | the header and DAC decks alone |

`.ci/run` is the CI job.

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
| benches | ngspice decks, the shared simulator settings, and the scripts of the convert, energy, settings study and noise check commands and of the ring_hold, trim_step and edge_noise decks |
| tools | measurement code, the noise check's report, the lap map that convert's model counts on, the counter's synthesis script and the script that draws the bias DAC |
| doc | design review and design failures |
| tests | unit tests of the measurement code and the lap map, their input cases, and the planted fault |
| signoff | configuration, the locked limits and the pending list |

Tools used: ngspice 45, xschem, Icarus Verilog, Yosys, Python 3 with numpy and scipy,
and the IHP SG13G2 PDK under PDK_ROOT.
