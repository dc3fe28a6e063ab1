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

![The drawn ring: the injection gate at the left, then two rows of 16 elements with a dummy at each row end](doc/tdc_ring_layout.png)

The ring and its injection gate are drawn as one array of 214 by 30 um (above, Metal1 blue,
Metal2 purple, Metal3 orange, Metal4 teal), by three short Magic scripts with the kit's device
generators: layout/tdc_shrink_cell.tcl draws the element (LINES_ELEMENT lines),
layout/tdc_inject.tcl the injection gate (LINES_INJECT lines) and layout/tdc_ring.tcl the array
(LINES_RING lines). The element is 9.4 by 15 um with its input and output on one Metal2 track
at opposite edges, so neighbours abut and every stage drives the same wire. Row 2 is row 1
turned round, so the rows share the vdd strap in the middle and the loop folds at the right
end with one Metal4 hop; vbias and vss run on Metal2 rails along the outer edges. A dummy
element at each row end has its input on vss and its output open. `make layout` writes
build/gds/tdc_ring.gds and the picture above (doc/tdc_ring_layout.png, written by
layout/plot_layout.py).

Each shrink element is a pair of identical inverters with a series NMOS tail. The first
tail sits on vbias and slows the leading edge, and the second has its gate on vdd, so N
and P strength cancel between the two edges at every corner. The second tail is narrower
(23.2 um against 52 um), which builds in a stretch, so the trim works on a starved part of
10 to 60 ps instead of trimming toward zero. The injection gate admits exactly one whole
pulse for each arm: it opens only after pulse has been seen low with arm high, and arm
low clears taken. It stretches the admitted pulse by a fixed amount, which keeps a 0.2 ns
input clear of the width at which the ring drops a pulse, and then shortens it by dth
units of a delay that an rppd resistor sets into switched gate capacitors (dither levels 0
to 8, level 4 in every conversion so far), so that the unit follows the kit's passives
over the corners. The stretcher's slow stage runs from vdd through about 5 kohm into
2 pF, so its stretch follows the supply's droop at entry less. Any fixed offset cancels in
the two-point correction with Tref and Tref/2. The elements are sized 1.3 times the first
cut for edge noise, and the DAC has 23 base units of 0.135 uA and binary units of the same
size, sized on alpha(vbias) at ss so that one step moves N by at most 15% at every corner,
with the trim target at 22.5 ps.

## Results

Figures from the schematic (no layout is drawn yet). Unless a make target is named, they
come from the last CI run (`.ci/run` on a fresh clone with an empty HOME, at the commit
"CI's speed probe reads its CPU from the part's own start, ..."). "Spec" is the
specification's limit, "plan" a budget of the design plan. Every run that gives N or feeds
the model uses the same simulator settings (trap, reltol 1e-4, 10 ps maximum step, in
benches/ring_settings.spice), chosen by the settings study in doc/failures.rst.

| Figure | Spec | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| trim code (convert) | | 19 | 10 | 10 | 24 | 23 |
| N for 2 ns (convert) | 80 to 120 | 92 | 89 | 90 | 93 | 91 |
| N for 1 ns, 0.2 ns (convert) | | 46, 7 | 43, 6 | 44, 6 | 46, 8 | 45, 8 |
| LSB, ps (convert) | 17 to 25 | 21.7 | 21.7 | 21.7 | 21.3 | 21.7 |
| 0.2 ns count off the two-point line (convert) | at most 3 | 2.2 | 0.2 | 1.2 | 0.4 | 0.2 |
| model's count for 2 ns from short runs (convert) | | 92.9 | 88.8 | 91.6 | 93.3 | 92.1 |
| model against transistors, % (convert) | at most 3 | 1.01 | 0.25 | 1.81 | 0.37 | 1.16 |
| alpha at vbias at rest, as fitted, ps (convert) | | 22.11, 22.08 | 22.96, 22.93 | 22.58, 22.54 | 22.38, 22.34 | 22.61, 22.57 |
| first-lap widening at 2, 1, 0.2 ns, ps (convert) | | 314, 259, 202 | 388, 325, 262 | 413, 349, 285 | 249, 204, 153 | 266, 219, 169 |
| its departure at 0.2 ns from the line, ps (convert) | at most 5 (plan) | -13.5 | -11.9 | -12.4 | -14.6 | -13.6 |
| T_off from the 0.2 ns short run, ps (convert) | at most 120 (plan) | 34 | 51 | 53 | 10 | 8 |
| loop delay, ns (convert) | | 3.93 | 5.36 | 5.75 | 2.88 | 3.19 |
| vbias peak to peak over the 2 ns conversion, uV (convert) | | 445 | 322 | 325 | 630 | 621 |
| what vbias does to N, counts (convert) | at most 0.2 (plan) | 0.047 | 0.039 | 0.038 | 0.065 | 0.063 |
| largest step in N between codes, % (trim_step) | at most 15 | 7.2 | 12.8 | 12.5 | 6.6 | 6.6 |
| step across the 22.5 ps target, % (trim_step) | | 7.1 | 10.0 | 10.4 | 5.4 | 3.9 |
| alpha at codes 0 and 31, ps (trim_step) | | 69.0, 9.0 | 53.9, -6.9 | 53.3, -7.8 | 76.1, 15.2 | 76.3, 14.2 |
| reach of codes 0 and 31 from the target, sigma of alpha (trim_step) | | 8.7, 2.5 | 3.6, 3.4 | 3.5, 3.5 | 10.0, 1.4 | 10.1, 1.6 |
| d(ln alpha)/d(vbias) at the trim point, 1/V (trim_step) | at most 20 (plan) | -13.1 | -19.2 | -18.3 | -11.6 | -9.1 |
| widest pulse held for a lap at code 31, ns (ring_hold) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.3 | 2.6 |
| 2.6 ns pulse: loop locked, busy high (ring_hold) | | no, yes | no, yes | no, yes | yes, yes | no, yes |
| pd release to ready, ns (wake) | at most 1000 | 634 | 796 | 763 | 715 | 771 |
| dither s/alpha, smallest step, ps (dither, `make blocks-all`) | alpha/12 to alpha/4.5 (plan) | 0.141, 2.99 | 0.135, 2.83 | 0.147, 3.12 | 0.120, 2.31 | 0.116, 2.36 |
| references' mean against level 4, LSB (dither, `make blocks-all`) | at most 0.05 (plan) | 0.003 | 0.002 | 0.003 | 0.011 | 0.002 |
| admission cases failed of 4 (admission, `make blocks-all`) | | 0 | 0 | 0 | 0 | 0 |
| random error estimate from .noise, LSB (`make edge-noise`) | at most 0.5 | 0.33 | 0.43 | 0.55 | 0.20 | 0.27 |
| CPU time of the 2 ns conversion, s (convert) | at most 600 (plan) | 365 | 488 | 515 | 413 | 353 |

| Figure | Spec | Result |
|---|---|---|
| energy of one 2 ns conversion at tt, arm to the end of the slot (energy) | at most 400 pJ | 371.7 pJ: macro 348.9, kit-cell counter 22.8 |
| power-down current at ff_1p32V_70C (sleep) | at most 30 nA (stretch 10) | 14.5 nA |
| sigma of alpha from 300 element samples (`make element-sigma`) | | 5.35 ps at tt, 8.74 ps at ss_1p08V_70C |
| alpha and the model's unrounded N for 2 ns at half the step, 5 ps, same code (`make half-step`) | within 1% (plan) | tt: 0.01%, 0.41%; ff_1p32V_0C: 0.34%, 0.36% |
| seeded transient against the edge-noise estimate, transition part (`make noise-check`, first element) | | 0.98 at tt, 0.93 at ss_1p08V_70C |

The dither and admission figures come from their decks on the present design outside CI
(`make blocks` at tt and ss_1p08V_70C, and the same decks at the other three corners, as
`make blocks-all` runs them); edge-noise, element-sigma, half-step and noise-check are from
their make targets on the scaled element (noise-check on the first element), none of them
in CI. Those outside CI ran before each pair of the element's edge fingers became one
instance with m=2, which changes no device, node or noise source, and for which the kit
scales the mismatch of threshold and mobility as for two fingers (only its 4 nm width
mismatch is then shared by the pair, 0.15% of 2.6 um); they were not run again. The
random error estimate misses 0.5 LSB at ss_1p08V_70C and
the element's 0.42 budget at both ss corners after three recorded attempts, the first
lap's departure misses its plan budget at every corner after three recorded attempts, and
codes 0 and 31 reach only 1.4 to 1.6 sigma below the target at the ff corners; each is on
the pending list (see doc/failures.rst). vbias moves 322 to 630 uV peak to peak during a
conversion, but each lap's mean against vbias at rest moves N by less than 0.07 counts,
and the model takes alpha back to vbias at rest. ring_hold searches its grid of widths
from 2.6 ns at code 31, so 3.0 means that the widest width of the grid was held. The
planted fault (edge devices left at the symbol's default length) turns ring_hold into a
miss, and `signoff run` reports it caught. After the finger pairs became m=2 instances
the counts, alpha and the trim codes moved only within the simulator's own step error:
N for 2 ns at tt went from 93 to 92 (alpha 22.20 to 22.11 ps at rest), which moved the
0.2 ns count's distance from the two-point line at tt from 1.4 to 2.2 counts; every other
count is the same.

The last CI run took 17 minutes 42 seconds of wall time and 104.9 CPU minutes on 8 cores,
with at most 8 ngspice processes at once: 103.8 for `signoff run signoff/tdc.toml` (every
bench at its corners and the planted fault), 0.6 for `make dac-spread`, 0.4 for the two
speed probes and 0.1 for the build and the tests, so the schematic-level part took 104.4
of its 120. CI runs a speed probe (a fixed 200 ns transient of eight elements) before and
after the sign-off and prints its CPU seconds, because the machine's speed moves from hour
to hour: the same short run of the macro took 26 CPU s alone at one hour and 40 to 46 s
alone within the next. The probe took 12.0 and 13.0 CPU s in that run. The run before it,
with the same figures, took 114.0 (schematic part 113.4, probe 19.0 and 13.3 CPU s). The first
run on the same design, without the probe, took 140.8 CPU minutes (signoff run
139.8) at an hour when the machine ran the same short run in 40 to 46 s, with its 2 ns
conversions at 466 to 639 CPU s. Each pair of the element's edge fingers as one instance
with m=2 took 434 instead of 562 transistors into every ring run, and the same short run
of the macro 27% less CPU than with separate fingers, eight of each run side by side (36.1
against 49.4 CPU s on average).

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the counter, then converts a 2 ns, a 1 ns and a 0.2 ns pulse with the whole macro at tt_1p20V_27C (about 13 CPU minutes) |
| `make test` | builds everything and passes the tests: the measurement code's unit tests and the lap counter's RTL test |

Both build the drawn ring first (`make layout`): Magic draws it, `signoff extract` extracts
it, and tools/merge_fingers.py joins the parallel fingers of each device into one instance
with m, which every ring bench then simulates.

Other targets run benches that CI does not, or not at every corner:

| Target | What it runs |
|---|---|
| `make blocks` | dither and admission at tt and ss_1p08V_70C |
| `make blocks-all` | dither and admission at every corner |
| `make dac-spread` | the DAC's 32 levels on the 8 fixed mismatch samples at every corner (in CI) |
| `make edge-noise` | the random error estimate from .noise at every corner |
| `make noise-check` | the seeded transient check of that estimate on a chain of eight noisy elements, beside edge_noise, at tt and ss_1p08V_70C (about 30 CPU minutes) |
| `make entry` | convert's short runs alone at each corner's trimmed code: the first lap's widening, the gate's part of it and each lap's loss |
| `make settings-study` | the 2 ns conversion and the short runs under each simulator setting at tt and ff_1p32V_0C (about 4 CPU hours) |
| `make half-step` | convert's search and short runs at the shared step, then the short runs at half of it at the same code, at tt and ff_1p32V_0C |
| `make sigma`, `make element-sigma` | 16 mismatch samples of alpha at a fixed code, 300 samples of one element |
| `make block-decks` | the header and DAC decks alone |
| `make speed-probe` | a fixed transient of eight elements whose CPU seconds show the machine's speed (in CI, before and after the sign-off) |

`.ci/run` is the CI job.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part
of this repository. `signoff run signoff/tdc.toml` runs every bench at the five corners
and holds each figure to the specification's limits in signoff/tdc.limits.toml.
`signoff run signoff/tdc_ring.toml` checks the drawn ring alone: DRC in the kit's KLayout
deck, LVS against spice/tdc_ring.spice and its leaf cells, the extraction, its row
ring_hold_drawn on the extracted ring (vbias from the DAC's schematic and vdd_sw through
the header's), and the planted layout fault. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells as schematics, and device symbols that carry junction areas |
| spice | tdc_ring and tdc_macro above the leaf cells, and the lap counter's d_cosim wrapper |
| layout | Magic scripts of the element, the injection gate and the ring array, the EXTBlock step for the rppd resistors, and the script that draws the layout picture |
| rtl | lap counter and its testbench |
| benches | ngspice decks, the shared simulator settings, and the scripts of the convert, energy, settings study and noise check commands and of the ring_hold, trim_step and edge_noise decks |
| tools | measurement code, the noise check's report, the lap map that convert's model counts on, the finger merge of the extracted ring, the counter's synthesis script and the script that draws the bias DAC |
| doc | design review and design failures |
| tests | unit tests of the measurement code and the lap map, their input cases, and the planted faults |
| signoff | configuration, the locked limits and the pending list |

Tools used: ngspice 45, xschem, Magic, KLayout (its Python module), Icarus Verilog, Yosys, Python 3 with numpy and scipy,
and the IHP SG13G2 PDK under PDK_ROOT.
