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
generators: layout/tdc_shrink_cell.tcl draws the element (142 lines), layout/tdc_inject.tcl
the injection gate (441 lines) and layout/tdc_ring.tcl the array (121 lines); the first two
share a rectangle and a via from layout/draw.tcl (11 lines). The element is 9.4 by 15 um with its input and output on one Metal2 track
at opposite edges, so neighbours abut and every stage drives the same wire. Row 2 is row 1
turned round, so the rows share the vdd strap in the middle and the loop folds at the right
end with one Metal4 hop; vbias and vss run on Metal2 rails along the outer edges. A dummy
element at each row end has its input on vss and its output open. `make layout` writes
build/gds/tdc_ring.gds and the picture above (doc/tdc_ring_layout.png, written by
layout/plot_layout.py).

Each shrink element is a pair of identical inverters with a series NMOS tail. The first
tail sits on vbias and slows the leading edge, and the second has its gate on vdd, so N
and P strength cancel between the two edges at every corner. The second tail is narrower
(23.2 um against 52 um), which builds in a stretch, so the codes run alpha from 31 to 49
ps at code 0 down to 7 to 14 ps at code 31 instead of trimming toward zero. The injection
gate admits exactly one whole pulse for each arm: it opens only after pulse has been seen
low with arm high, and arm low clears taken. It stretches the admitted pulse by a fixed
amount, which keeps a 0.2 ns input clear of the width at which the ring drops a pulse, and
then shortens it by dth units of a delay that an rppd resistor sets into switched gate
capacitors (dither levels 0 to 8, level 4 in every conversion so far), so that the unit
follows the kit's passives over the corners. The stretcher's slow stage runs from vdd
through about 5 kohm into 2 pF, so its stretch follows the supply's droop at entry less.
Any fixed offset cancels in the two-point correction with Tref and Tref/2. The elements
are sized 1.3 times the first cut for edge noise. The DAC has 19 base units and binary
units of the same size (0.5 by 4 um, about 0.1 uA each on a reference diode of 98 such
fingers) into a stack of eight NMOS with one gate, and an rppd of about 244 kohm from
vdd_bias into the same diode. That resistor's current grows with the supply and at the
fast corners, which offsets the diode's pull of the process and the second tail's pull of
the supply, so that one step moves N by at most 15% on the schematic ring at the slow
corners while code 31 still reaches below the target on the extracted ring at the fast
ones. The trim target is 22.5 ps. The reference on the iref pin must sink 10.7 uA at
tt_1p20V_27C through the DAC's diode (10.5 to 10.9 uA over the corners with the benches'
10 uA sink and 1 Mohm, the pin at 0.54 to 0.92 V; `make dac-spread` prints both), and the
reference must be off while pd is high. Every trim code and alpha figure here is at that
current.

## Results

Every ring figure below comes from the extracted ring (Magic's capacitance, fingers
merged), with the header, DAC and lap detector from their schematics, except the two rows
marked schematic ring, which signoff/tdc_schematic.toml runs on the ring's schematic, where
the specification sets the trim step. Unless a make target is named, the figures come from
the CI run (`.ci/run` on a fresh clone with an empty HOME) at the commit "Lap map: the
end's faster shrink ...".
"Spec" is the specification's limit, "plan" a budget of the design plan. Every run that
gives N or feeds the model uses the same simulator settings (trap, reltol 1e-4, 10 ps
maximum step, in benches/ring_settings.spice), chosen by the settings study in
doc/failures.rst. The model's count comes from short runs of the macro alone
(tools/lap_map.py): a 2 ns pulse runs its eight measured laps, then shrinks on alpha(W),
the wide laps' alpha plus an excess that grows as exp(-(W - W1)/w0) as the pulse narrows,
fitted to the losses of a 0.2 ns pulse's laps, each at its mean width (W1 the first's), down
to that pulse's third lap, whose remaining laps it adds.

| Figure | Spec | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| trim code (convert) | | 18 | 17 | 15 | 12 | 8 |
| N for 2 ns (convert) | 80 to 120 | 90 | 89 | 90 | 91 | 89 |
| N for 1 ns, 0.2 ns (convert) | | 43, 6 | 42, 4 | 42, 4 | 45, 7 | 43, 6 |
| LSB, ps (convert) | 17 to 25 | 21.3 | 21.3 | 20.8 | 21.7 | 21.7 |
| 0.2 ns count off the two-point line (convert) | at most 3 | 0.6 | 0.4 | 0.4 | 1.2 | 0.2 |
| model's count for 2 ns from short runs (convert) | | 90.5 | 88.5 | 91.2 | 91.3 | 88.6 |
| model against transistors, % (convert) | at most 3 | 0.55 | 0.55 | 1.35 | 0.37 | 0.48 |
| excess shrink at the 0.2 ns pulse's first lap, W1 and w0, ps (convert) | | 1.1, 348, 36 | 5.9, 389, 47 | 7.7, 413, 47 | 0.3, 309, 34 | 0.5, 323, 34 |
| alpha at vbias at rest, as fitted, ps (convert) | | 22.40, 22.39 | 22.47, 22.45 | 21.97, 21.96 | 22.35, 22.33 | 22.75, 22.72 |
| first-lap widening at 2, 1, 0.2 ns, ps (convert) | | 262, 213, 160 | 324, 265, 204 | 350, 291, 228 | 207, 167, 121 | 223, 181, 135 |
| its departure at 0.2 ns from the line, ps (convert) | at most 5 (plan) | -13.7 | -14.1 | -16.4 | -13.3 | -12.1 |
| T_off from the 0.2 ns short run, ps (convert) | at most 120 (plan) | 54 | 99 | 101 | 32 | 52 |
| loop delay, ns (convert) | | 3.77 | 5.04 | 5.48 | 2.78 | 3.12 |
| vbias peak to peak over the 2 ns conversion, uV (convert) | | 387 | 265 | 265 | 583 | 575 |
| what vbias does to N, counts (convert) | at most 0.2 (plan) | 0.010 | 0.005 | 0.005 | 0.028 | 0.025 |
| largest step in N between codes, schematic ring, % (trim_step of signoff/tdc_schematic.toml) | at most 15 | 7.5 | 12.5 | 13.5 | 6.8 | 6.0 |
| its code nearest the target, alpha at codes 0 and 31, ps (same) | | 6; 31.2, -1.7 | 3; 28.4, -15.9 | 1; 25.0, -17.9 | 4; 26.7, 1.8 | 1; 23.7, -0.1 |
| largest step in N between codes, extracted ring, % (trim_step) | | 4.1 | 5.5 | 6.7 | 4.9 | 4.7 |
| step across the 22.5 ps target, extracted ring, % (trim_step) | | 3.5 | 5.2 | 5.4 | 3.8 | 3.5 |
| alpha at codes 0 and 31, extracted ring, ps (trim_step) | | 43.3, 14.0 | 49.3, 9.9 | 46.4, 6.8 | 33.4, 10.8 | 31.0, 9.0 |
| reach of codes 0 and 31 from the target, sigma of alpha (trim_step) | | 3.9, 1.6 | 3.1, 1.4 | 2.7, 1.8 | 2.0, 2.2 | 1.6, 2.5 |
| d(ln alpha)/d(vbias) at the trim point, 1/V (trim_step) | at most 20 (plan) | -10.0 | -14.1 | -14.2 | -12.3 | -10.1 |
| widest pulse held for a lap at code 31, macro, ns (ring_hold) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.3 | 2.6 |
| widest pulse held for a lap at code 31, drawn ring alone, ns (ring_hold of signoff/tdc_ring.toml) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.3 | 2.6 |
| 2.6 ns pulse: loop locked, busy high (ring_hold) | | no, yes | no, yes | no, yes | yes, yes | no, yes |
| pd release to ready, ns (wake) | at most 1000 | 638 | 804 | 796 | 603 | 555 |
| CPU time of the 2 ns conversion, s (convert) | at most 600 (plan) | 327 | 431 | 462 | 408 | 334 |

| Figure | Spec | Result |
|---|---|---|
| energy of one 2 ns conversion at tt, arm to the end of the slot (energy) | at most 400 pJ | 328 pJ: macro 306.2, kit-cell counter 22.3 |
| power-down current at ff_1p32V_70C (sleep) | at most 30 nA (stretch 10) | 14.5 nA |
| drawn ring: DRC errors in the kit's KLayout deck, LVS (signoff/tdc_ring.toml) | 0, matched | 0, 318 devices and 12 ports match |
| drawn ring: area, wiring capacitance (signoff/tdc_ring.toml) | | 6,426 um2, 957 fF |

Release to ready is measured with the reference sinking its full current from pd's
falling edge through 1 Mohm and 5 pF on the iref pin. With less pin capacitance it is
slower. Copies of the wake deck with that capacitor changed, run once outside CI at one
corner each on the present DAC, gave 926 ns at ss_1p08V_0C and 934 ns at ss_1p08V_70C with
1 pF, and 863 / 951 / 960 / 814 / 823 ns at the five corners (in the table's order) with
1 fF, so even with no capacitor on the pin it meets the 1 us limit, by 40 ns at
ss_1p08V_70C. A reference that turns on more slowly than pd's edge was not run with this
DAC.

The sigma of alpha in the reach row (5.35 ps at tt and ff, 8.74 ps at the ss corners) is
from `make element-sigma` on the schematic before the ring was drawn (300 element samples).
These figures from make targets outside CI come from the schematic before the ring was
drawn (edge devices at L 0.22 um, the second tail at 28.6 um, estimated wire loads) and
were not run again on the drawn ring: dither s/alpha 0.116 to 0.147 with the references'
mean within 0.011 LSB of level 4 and no admission case failed at any corner (`make
blocks-all`); the random error estimate from .noise of 0.33 LSB at tt, 0.43 at ss_1p08V_0C
and 0.55 at ss_1p08V_70C against the specification's 0.5 (`make edge-noise`); alpha and the
model's N within 0.41% at half the step (`make half-step`, with the lap map's end then
flat); and the seeded transient within 0.93 to 0.98 of the edge-noise estimate (`make
noise-check`). The element benches among them (edge_noise's chain, element_sigma,
noise_check and the speed probe) now simulate the element's schematic without any wire,
since the drawn wire exists only in the ring's extraction. The random error estimate misses
0.5 LSB at ss_1p08V_70C, the first lap's departure misses its plan budget at every corner
after three recorded attempts, and code 31 reaches only 1.4 to 1.8 sigma below the target
at tt and the ss corners; each is on the pending list (see doc/failures.rst and
signoff/pending). ring_hold searches its grid of widths from 2.6 ns at code 31, so 3.0
means that the widest width of the grid was held.

Two planted faults are caught in CI. The edge devices drawn and netlisted at 0.13 um
instead of 0.25 um (tests/faults/short_edge_devices.patch, in the layout script and the
schematic alike, so LVS still matches) turn the macro's ring_hold into a miss, and a via
stack left out at the fold (tests/faults/fold_via_missing.patch) fails LVS.

What extraction moved. "sch" is convert on the ring's schematic (the drawn sizes, no wire;
`signoff sim signoff/tdc.toml convert --schematic` at each corner, run once outside CI),
"ext" the same bench on the extracted ring in a CI run; both sides were run with the DAC
before its pull-up (23 base units of 0.135 uA), so their trimmed codes are not the present
ones, which the table above gives. The loop runs 8 to 10% faster on the extraction,
because the kit's MOS models with `pre_layout=0` leave out more overlap and fringe
capacitance than the drawn wire puts back. The element also shrinks more at each code
there, so the trim lands 5 to 10 codes higher; which part of the extraction does that was
not separated (taking out the tail nodes' wiring moved alpha at code 31 by only 0.8 ps at
tt on the first extraction). Trimmed alpha, N and the entry figure stay close to the
schematic's.

| Figure, sch / ext | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|
| trimmed code | 10 / 19 | 3 / 13 | 3 / 12 | 15 / 21 | 14 / 19 |
| alpha at the trimmed code, ps | 22.91 / 22.31 | 22.02 / 22.38 | 21.18 / 21.84 | 22.07 / 21.97 | 22.12 / 21.95 |
| loop delay, ns | 4.16 / 3.77 | 5.52 / 5.04 | 6.00 / 5.48 | 3.09 / 2.78 | 3.46 / 3.12 |
| first lap's departure at 0.2 ns, ps | -12.0 / -13.8 | -13.4 / -14.1 | -17.2 / -16.4 | -12.4 / -13.2 | -11.2 / -12.1 |
| N for 2 ns | 87 / 90 | 90 / 89 | 93 / 91 | 92 / 93 | 91 / 92 |

The CI run at the commit "doc/failures.rst: the flat end's entry ..." (every figure the
same as in the run that the tables come from) took 23 minutes 33 seconds of wall time and
124.3 CPU minutes on 8 cores: 0.2 for the install and build (the drawn ring, its extraction
and the finger merge included), 107.1 for `signoff run signoff/tdc.toml` (every bench at
its corners on the extracted ring, and the planted circuit fault), 4.0 for `signoff run
signoff/tdc_ring.toml` (DRC, LVS, the extraction, ring_hold_drawn at five corners and the
layout fault), 12.1 for `signoff run signoff/tdc_schematic.toml` (the schematic ring's trim
step at five corners), 0.5 for `make dac-spread`, 0.4 for the two speed probes and 0.0 for
the tests. Against the plan's budgets that is 120.1 of 120 for the benches and their fault
(the two sign-off runs of benches, dac-spread and the probes), 4.0 of 15 for the drawn
ring, 0.0 of 5 for the tests, 124.3 of 200 in all and 23.6 of 30 minutes, so ci_budget
stays on the pending list for the benches' part; the model, spread and logic parts are not
built yet. The run before it, at "Lap map: the end's faster shrink ...", took 127.5 CPU
minutes (123.0 for the benches), and the five before those 221.6 to 268.7 for the same
simulations: the drawn ring's part, whose work did not change, took 6.8 to 9.6 CPU minutes
there against 4.0 and 4.3 in these two, and the unloaded speed probe read 18.4 to 31.0 CPU
s against 12.9 to 14.6, so this machine's speed per CPU second varies by about two times
from run to run. A sampler of the process list every 2 s saw at most 8 ngspice processes at
once, the core count. The longest single run is the 2 ns conversion at ss_1p08V_70C (450
CPU s in that run, plan 600).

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
the header's), and the planted layout fault. `signoff run signoff/tdc_schematic.toml` holds
the specification's trim-step row on the ring's schematic, where the specification sets it,
since signoff/tdc.toml hands every bench the extracted ring.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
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
