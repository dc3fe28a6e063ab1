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
pulse for each arm and stretches it by a fixed 0.14 to 0.29 ns, which keeps a 0.2 ns
input clear of the width at which the ring drops a pulse. Any fixed offset cancels in
the two-point correction with Tref and Tref/2.

## Results

Figures from the schematic (no layout is drawn yet), from the CI run of `signoff run
signoff/tdc.toml` (benches convert and ring_hold), which `signoff sim` at each corner gave
alike. CPU seconds depend on the machine's load. "Spec" is the specification's limit.

| Figure | Spec | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
|---|---|---|---|---|---|---|
| trim code (convert) | | 16 | 9 | 9 | 20 | 19 |
| N for 2 ns (convert) | 80 to 120 | 99 | 96 | 100 | 96 | 94 |
| N for 1 ns, 0.2 ns (convert) | | 49, 9 | 47, 7 | 49, 8 | 48, 9 | 47, 9 |
| LSB, ps (convert) | 17 to 25 | 20.0 | 20.4 | 19.6 | 20.8 | 21.3 |
| 0.2 ns count off the two-point line (convert) | at most 3 | 0 | 0.8 | 0.2 | 0.6 | 0.4 |
| predicted N for 2 ns against transistors, % (convert) | at most 3 | 4.0 | 5.2 | 6.0 | 4.2 | 4.3 |
| alpha, laps 3 to 5, ps (convert) | | 20.9 | 21.5 | 21.0 | 21.6 | 22.2 |
| loop delay, ns (convert) | | 3.92 | 5.36 | 5.74 | 2.87 | 3.19 |
| lowest vdd_sw in the 2 ns conversion, V (convert) | | 1.144 | 1.039 | 1.035 | 1.249 | 1.246 |
| widest pulse held for a lap at code 31, ns (ring_hold) | at least 2.2 | 3.0 | 3.0 | 3.0 | 2.3 | 2.6 |
| CPU time of the 2 ns conversion, s (convert) | at most 600 (plan) | 436 | 549 | 615 | 476 | 392 |

ring_hold sweeps 2.0 to 3.0 ns, so 3.0 means the whole sweep was held. The predicted count
misses because the first lap widens a pulse by more the longer it is, which is open
(see doc/failures.rst). Sixteen mismatch samples at tt (`make sigma`, code 16) give alpha
from 10.3 to 30.4 ps with a sigma of 6.4 ps a lap. The last CI run took 22 minutes of
wall time and 147 CPU minutes on 8 cores. The 2 ns conversion at ss_1p08V_70C took 615 CPU s
there and 520 s on a quieter machine, so it sits at the plan's 600 s.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the counter, then converts a 2 ns, a 1 ns and a 0.2 ns pulse with the whole macro at tt_1p20V_27C (about 15 CPU minutes) |
| `make test` | builds everything and passes the tests: the measurement code's unit tests and the lap counter's RTL test |

`make sigma` runs 16 mismatch samples of alpha at a fixed code, and `make blocks` runs the
header and DAC decks at every corner. `.ci/run` is the CI job.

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
| benches | ngspice decks and the convert and ring_hold scripts |
| tools | measurement code, the counter's synthesis script and the script that draws the bias DAC |
| doc | design review and design failures |
| signoff | configuration, the locked limits and the pending list |

Tools used: ngspice 45, xschem, Icarus Verilog, Yosys, Python 3 with numpy and scipy,
and the IHP SG13G2 PDK under PDK_ROOT.
