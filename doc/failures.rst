Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from schematic
runs of the named bench.

Shrink element spread sat in the bias-independent part
------------------------------------------------------

The first element starved the pull-down of both inverters and took the shrink from a
0.3 um difference in the widths of the two starving devices (6.0 and 6.3 um, inverters
at 2/3 um by 0.2 um). Sixteen mismatch samples of that ring at tt_1p20V_27C with vbias
at 0.8 V gave alpha from 12.9 to 33.8 ps a lap (sigma 6.6 ps), and at 0.7 and 0.95 V
each sample moved by nearly the same amount, so the spread was an offset that the bias
does not scale. At 0.95 V one sample was down to 4.4 ps. The shrink was the small
difference of two large starved delays, and the 2 nm length mismatch of 0.2 um devices
alone is 1%.

A first rework starved only the first inverter of an otherwise plain pair. With the
tail on vbias fully on, an 8-element chain scaled to a lap still stretched by 400 to 2,000 ps, and
the figure moved by about 1,000 ps a lap for 0.5 um of PMOS width: the shrink was the
difference of an N-driven and a P-driven edge, which no trim range follows over corners.

The element now has two identical inverters with a series tail device each. Only the
first tail sits on vbias, and the second one's gate is tied to vdd, so N and P strength
cancel between the leading and the trailing edge at every corner. The second tail is
narrower (22 um against 40 um), which gives the built-in stretch of about -23 ps a lap
at tt with vbias at vdd, and the starved part the trim works on is 20 to 70 ps. The edge
devices are two fingers each, drawn as separate instances, at L 0.22 um.

Sixteen samples of the new ring at tt (vbias 0.79 V, laps 3 to 7) gave a sigma of alpha
of 7.8 ps, and 32 more seeds of a single pass gave 5.8 ps. Runs with mismatch on one
device class at a time put 5.1 ps on the NMOS, 4.3 ps on the PMOS, 0.4 ps on the tails
and 1.5 ps on the injection gate. The macro at code 16 (``make sigma``, 16 samples, DAC
mismatch included) gives 6.4 ps. The spread is still above the 4.4 ps at tt that the
plan budgets, because larger edge devices would cost energy that the 400 pJ limit does
not leave, so the trim reach is sized for it instead.

A chain of elements measures less spread than the ring
------------------------------------------------------

An open chain of 32 elements driven by two inverters gave sigma of alpha of 3.0 to
5.3 ps on the same element, against 5.8 to 7.8 ps in the ring. The chain's per-element
statistics match the ring's (2.7 and 2.9 ps for eight mismatched elements in each), but
its ends are not loaded as in the ring and its widths are read at two different nodes.
Spread and alpha are therefore taken from the ring itself, lap to lap at one node.

Lap detector resistors floated
------------------------------

The lap detector's two rppd resistors had their body terminal on sub!, which is an
ordinary node inside a subcircuit. The operating point of any run with the detector
failed with NaN on every node. Both bodies are now tied to vss.

Loop delay over its bound at ss with the header
-----------------------------------------------

At L 0.23 um the loop delay was 4.1 ns at tt and 5.9 ns at ss_1p08V_70C once the
header's droop was included (3.4% with the ring alone, 5.6% at the 0.55 mA design load).
The edge devices were shortened to 0.22 um: the loop is now 5.71 ns at ss_1p08V_70C and
2.86 ns at ff_1p32V_0C in the macro.

Whole-macro runs over their CPU budget
--------------------------------------

With the 5 ps step and the default sparse solver the macro took 2.1 CPU s for each ns
of ring activity at ff_1p32V_0C, which puts a 2 ns conversion at ss near 1,100 CPU s.
KLU and a 10 ps step bring it to 0.9 CPU s a ns. Against the 5 ps step, alpha moved by
0.1 ps at ss_1p08V_70C and 0.1 ps (0.3%) at ff_1p32V_0C. The noise decks keep the
default solver, because KLU breaks .noise.

The ring dropped pulses narrower than about 230 ps
--------------------------------------------------

A 1 ns pulse at tt shrank by 21 ps a lap down to about 330 ps, then by 24, 27 and 34 ps,
and died near 250 ps, so a 0.2 ns pulse was lost before its first lap and T_off came out
at 230 to 280 ps against the 120 ps that the plan allows. The element's nodes rise in
92 ps and fall in 52 ps (10 to 90%), and a pulse narrower than a few such transitions
never reaches the rail. An element of four faster inverters at L 0.13 um moved the limit
only to about 150 to 180 ps and broke the loop-delay bound at ss, because the ss to ff
ratio of a short-channel stage alone is 2.33.

The injection gate now stretches the admitted pulse by a fixed amount (two skewed
inverters after the admission NAND, strong devices on the leading edges and weak long
ones on the trailing edges). The stretch is 0.23 ns at tt, 0.29 ns at ss and 0.14 ns at
ff, so a 0.2 ns input enters the ring at about 0.41 ns and keeps 9 to 13 laps. A fixed
offset cancels in the correction with Tref and Tref/2, and the element, alpha and its
spread are unchanged.

The first lap stretches with the pulse width
--------------------------------------------

With the stretch in place, convert at tt counted 99, 49 and 9 for 2, 1 and 0.2 ns. The
three counts lie on one line, but its slope is 20.0 ps a count while every lap of the
2 ns run loses 21.0 ps. The widths at the gate output and after 16 and 32 elements show
why: in the first lap the elements widen a 2 ns pulse by 84 ps, a 1 ns pulse by 44 ps
and a 0.2 ns pulse by 2 ps. vdd_sw starts to droop (about 4.5% at tt) when the pulse
enters, with a time constant of about 0.66 ns set by the header and its decoupling, so
the leading edge crosses the first elements on a higher supply than the trailing edge,
and more so the longer the pulse. The two-point correction takes out the part that is
linear in width only.

convert now prints the widening of the first lap at each width from its short runs, and
its departure at 0.2 ns from the line through 1 and 2 ns. With the shared settings (trap,
10 ps) the entry is 256, 210 and 158 ps at tt and the departure -15.5 ps; it is -14.9 to
-17.6 ps over the corners, against the 5 ps that the plan allows. The model carries the
entry at each width, so model_agreement no longer suffers from it, but the corrected
error will. The circuit change (decoupling behind the header and a stretcher that follows
the supply less) is open.

Decoupling cannot straighten the first lap, and the stretcher only takes part of it
------------------------------------------------------------------------------------

``make entry`` runs convert's short runs alone at each corner's trimmed code and splits
the first-lap departure at 0.2 ns into the gate's part (the width at the gate output on
the first pass) and the elements' part. All figures below come from it on the schematic
(trap, 10 ps), unless a gate-alone deck is named. The two departures before the change
that are not split come from the last CI run's convert.

+--------------+------------+----------------+-----------+----------------+
| Corner       | Before, ps | Gate, elements | After, ps | Gate, elements |
+==============+============+================+===========+================+
| tt_1p20V_27C | -15.5      | -7.4, -8.1     | -10.6     | -3.1, -7.5     |
+--------------+------------+----------------+-----------+----------------+
| ss_1p08V_0C  | -17.6      | -11.9, -5.7    | -11.2     | -7.0, -4.2     |
+--------------+------------+----------------+-----------+----------------+
| ss_1p08V_70C | -16.9      | not split      | -11.8     | -7.4, -4.4     |
+--------------+------------+----------------+-----------+----------------+
| ff_1p32V_0C  | -16.1      | -5.2, -10.9    | -11.8     | -1.3, -10.5    |
+--------------+------------+----------------+-----------+----------------+
| ff_1p32V_70C | -14.9      | not split      | -10.5     | -1.1, -9.3     |
+--------------+------------+----------------+-----------+----------------+

The first try replaced the 6 pF NMOS capacitor on vdd_sw by a 100 pF PMOS one (8,000 um2).
The departure fell to -4.3 ps at tt and -8.3 ps at ss_1p08V_0C, but vdd_sw was still
falling through the fit laps (1.185 V at lap 1, 1.153 V at lap 5 at tt), and on a ramp the
trailing edge of a wide pulse runs every lap on a lower supply than its leading edge. The
2 ns pulse lost -15.0, -0.9, 7.7 and 13.3 ps on laps 1 to 4, alpha from laps 3 to 5 came
out at 10.5 ps instead of 21.4 ps, and the model counted 139 for 2 ns. For the fit laps to
move alpha by less than 0.1 ps, vdd_sw must drift less than about 10 uV/ns by lap 3, which
at ff_1p32V_0C (lap 3 at about 9 ns) holds only for a time constant under about 1 ns. So
the header keeps its 6 pF, and no decoupling can make the droop a straight ramp over the
first lap. Removing the capacitor altogether gave -15.3 ps at tt (gate -8.7, elements
-6.6), because the gate's own current and the ring's current still take about 0.5 ns to
build up.

The gate's part came from the stretch stages and from the admission NAND, the dither
output NAND and the output NAND, which all run from vdd. On the recorded vdd_sw, a
gate-alone deck with the stretch stages on an ideal stiff supply still gave -4.5, -7.4 and
-3.2 ps at tt, ss_1p08V_0C and ff_1p32V_0C, so the gates outside the stretcher carry
about 60% of it. The stretcher's slow stage (MS4) now runs from vdd_stretch, which is vdd
through about 5 kohm into a 2 pF PMOS capacitor (160 um2, 10 ns). admit_late is charged
from the drooped vdd and is let down through 4 kohm to the threshold of MS3 and MS4, which
follows vdd_stretch. The stretch is now 195 to 202 ps at tt (171 to 183 before), 259 to
272 ps at ss_1p08V_70C and 154 to 157 ps at ff_1p32V_0C. The model's count for 2 ns is 96
at tt (94 before), inside the 83 to 97 that the trim accepts. ring_hold (2.4 ns at
ff_1p32V_0C), energy (317.1 pJ at tt), wake (831 ns at ss_1p08V_0C) and sleep (14.5 nA at
ff_1p32V_70C) are unchanged or within their limits.

Two stretchers were dropped on the way. An RC stage of 23 kohm, whose trailing edge
starts from the drooped vdd, bought about 1 ps of departure for every 100 ps of added
stretch, and an RC stretch does not follow the corners, so at ss_1p08V_70C the 0.2 ns
pulse lived 2 laps where the short model needs 4. A stage starved by an NMOS on arm (a
level from the stiff supply) left admit_late floating while arm was low and sent a pulse
into the ring when arm rose.

The elements' part (-4 to -10.5 ps) is what the header's 0.5 ns droop does to the first
elements and to the leading edge while the trailing edge enters, and neither the header
nor the stretcher can remove it within the leakage and fit-lap limits. The departure is
still over the 5 ps of the plan at every corner. The dither deck at ss_1p08V_70C, which
reads one-lap widths, moved with this change (mean error 0.070 to 0.18 LSB, and two
negative steps); the dither is being reworked separately.

The entry after the element was scaled, and decoupling that meets it
---------------------------------------------------------------------

The scaled element (1.3 times, see the element's jitter trade) draws 1.3 times the
current, so the header's droop at entry grew with it. convert in the signoff run of this
change (schematic, trap at 10 ps, each corner's trimmed code) gives a departure at 0.2 ns
of -13.6 ps at tt, -11.9 at ss_1p08V_0C, -12.4 at ss_1p08V_70C, -15.0 at ff_1p32V_0C and
-13.4 at ff_1p32V_70C, against -10.5 to -11.8 ps before the scale.

The third attempt put a 244 pF PMOS capacitor (10,000 um by 2 um in 1,000 fingers) on
vdd_sw behind the header, with the stretcher on its filtered supply as above. convert's
short runs (``make entry``) on a branch with it, at codes 16, 9, 9, 19 and 19 (the
short-run table of that time, not the codes of the new DAC), gave -2.70 ps at tt, -3.77 at
ss_1p08V_0C, -4.84 at ss_1p08V_70C, -2.01 at ff_1p32V_0C and -2.36 at ff_1p32V_70C: inside
the 5 ps of the plan at every corner, with ss_1p08V_70C 0.16 ps from the edge. The branch
did not land, so these figures cannot be run again from the landed sources. It was not
landed for four reasons:

- With the header's 119 ohm, the capacitor makes a time constant of about 29 ns, so vdd_sw
  falls for about 100 ns after the pulse enters (18 to 34 laps), and on that ramp every
  lap's trailing edge sees a lower supply than its leading edge. Every bench that reads
  alpha from the first laps (trim_step's laps 1 and 2, the dither deck's one-lap widths,
  convert's short runs and its trim search) then reads a shrink that the rest of a
  conversion does not have. On the branch, convert's short runs had to run until vdd_sw
  had settled (alpha from laps 26 to 31), which took 230 to 335 CPU s for the 2 ns run
  and 180 to 250 for the 1 ns run a corner, against about 35 s each now; trim_step would
  need about 130 ns a code instead of about 13.
- CI's schematic-level part is at its 120 CPU minutes without it (see the CI entry
  below), and the settled short runs alone add about 30 CPU minutes.
- The capacitor is 20,000 um2 of thin-oxide gate, and it is charged at every wake: about
  C VDD^2 = 350 pJ at 1.2 V, as much as one conversion, drawn on every release of pd.
- Its gate leakage is drawn from vdd while the macro is powered.

So entry_departure stays on the pending list after three recorded attempts (100 pF with
alpha read at laps 3 to 5, the stretcher on a filtered supply, and 244 pF with alpha read
after vdd_sw settles), with the figures of this change as its best landed ones. What is
left is a supply that does not move when the pulse enters: vdd_sw held at its running
level before the pulse arrives (a header regulated to that level, or one loaded by a
replica of the ring's current from arm until the pulse enters), so that no ramp follows
the entry and the benches can keep reading alpha from the first laps. Neither is built.

convert's model was fitted to the runs it was judged against
------------------------------------------------------------

convert took T_off from the whole-macro 0.2 ns count and then predicted the 2 ns count
with one alpha, so model_agreement measured how straight the three counts are, and it
missed by 4.3 to 5.6% because of the entry above. The model now takes nothing from the
whole-macro runs. Short runs of the macro at the trimmed code give a few laps of a 2 ns
and a 1 ns pulse and the whole life of a 0.2 ns pulse. The 2 ns pulse runs its measured
laps, then shrinks on alpha(W) from the settled laps (3 to 5) of the 2 ns and 1 ns runs
until it is as narrow as the 0.2 ns pulse was on its third lap, and from there it has the
0.2 ns pulse's remaining laps, which carry the faster shrink near the end.

A first cut of the lap map interpolated alpha(W) down to the 0.2 ns pulse's own laps
(27 ps a lap at 0.29 ns, against 21.5 ps at 1.1 and 2.2 ns) and predicted 90.3 laps at
tt where the transistors count 94, because the shrink only speeds up below about 0.4 ns.
alpha(W) was then made flat below the 1 ns point, and in the CI run of that change the
model's 2 ns count was within 0.09 to 1.8% of the transistors' at every corner (94.4
against 94 at tt, 95.7 against 94 at ss_1p08V_70C), against the 3% of model_agreement.

The lap map's flat end missed at ss_1p08V_70C
---------------------------------------------

After the DAC's pull-up, convert at ss_1p08V_70C counted 90 laps for 2 ns (91 before)
and the model 92.76: 3.06% against the 3% of model_agreement. The model was about 2.8
laps high for 2 ns and 2.5 for 1 ns, so the excess sat in the end of the pulse's life,
which both share. The lap map took alpha flat from the 1 ns point down to the 0.2 ns
pulse's third lap (361 ps), but at that corner the ring's loss grows well above it (lap
widths read from the waves of convert at ss_1p08V_70C, run outside CI on the commit
before the fix): the 2 ns conversion's laps lose 22.06 ps on average over laps 1 to 75,
and 23.3 ps at 507 ps, 26.6 at 458, 32.9 at 399 and 43.7 at 360; the 0.2 ns pulse's own
laps lose 30.8 ps at 413 ps, 36.3 at 380 and 73.3 at 325. At ss_1p08V_0C that pulse's
first lap also loses 6.7 ps more than the wide laps (the model was 0.72% high there),
and at tt and the ff corners, where it starts narrower, at most 0.8 ps more. The first
cut's straight line from 1.1 ns down to the short pulse's laps (above) failed the other
way, because the rise is not linear: it is steep within about 100 to 200 ps of where the
pulse dies.

The lap map now adds to the wide laps' alpha an excess that grows as exp(-(W - W1)/w0)
as the pulse narrows, fitted by least squares on its log to those of the 0.2 ns pulse's
laps that lose more than the wide laps (each weighted by its excess, since every lap's
loss carries about the same error in ps), and integrates dW/alpha(W) down to the 0.2 ns
pulse's third lap as before. It needs no new run. The fit gives w0 of 34 to 47 ps and an
excess of 0.3 to 7.7 ps at the short pulse's first lap (largest at ss_1p08V_70C, where
that lap is widest, 413 ps). In CI the model's 2 ns count is 0.37 to 1.35% from the
transistors' (0.55 / 0.55 / 1.35 / 0.37 / 0.48% at tt, ss_1p08V_0C, ss_1p08V_70C,
ff_1p32V_0C and ff_1p32V_70C, against 0.78 / 0.72 / 3.06 / 0.44 / 0.38% flat). At
ss_1p08V_70C the model is still 1.2 laps high: its alpha at rest (21.97 ps) is 0.4%
below the 2 ns conversion's mean loss over laps 1 to 75, about 0.35 laps, and the end's
excess fitted to the 0.2 ns pulse's laps falls off faster (w0 46.6 ps) than the same fit
to the 2 ns conversion's last eight laps (58.7 ps, run once on that conversion's waves
outside CI).

Dither steps that grew with the level, and a dither that cut short pulses
-------------------------------------------------------------------------

The dither delays the leading edge of the admitted pulse only: the stretched pulse
(admit_late) and a copy delayed by dth units of switched load (admit_dly) meet in a NAND,
so the pulse starts when the later one rises and ends when admit_late falls. Three first
cuts failed on the dither deck's widths at the gate output (schematic, 5 ps step).

- Unit capacitors drawn as fingers of one device per bit gave steps from 3.9 to 6.1 ps,
  because the source junction per unit differed between a one-finger and an eight-finger
  switch. Each bit is now 1, 2, 4 or 8 equal units, each its own switch and capacitor.
- With admit_dly only 15 to 25 ps behind admit_late, the NAND followed both inputs, and the
  steps grew from 0.3 to 2.3 ps at tt and went backwards at ff_1p32V_0C. A buffer after the
  loaded node now gives admit_dly a sharp edge well after admit_late.
- Driving the delay from admit_b, which is low only for the width of the input, left the
  loaded node short of its swing for a 0.2 ns pulse at ss_1p08V_70C. The gate then added
  114 ps to a 0.2 ns pulse and 286 ps to a 2 ns one, which would put the 0.2 ns count
  several counts off the two-point line. The delay now starts from admit_late, which is
  high for the stretched width, through a strong pull-down, a weak long pull-up that holds
  admit_dly high until long after admit_late has fallen, and PMOS switches on the falling
  node.

The dither misses its window at the slow corners
------------------------------------------------

The dither deck (one-lap widths at levels 0 to 8, 10 ps step, each corner's trimmed code)
gives a step of 3.0 ps at tt (alpha/7.0) and 2.1 to 2.2 ps at ff (alpha/11 to alpha/10),
with the references' mean within 0.015 LSB of level 4. At ss_1p08V_70C the step is 5.4 ps
(alpha/3.9, against alpha/4.5 at most) and at ss_1p08V_0C one step is negative, and the
mean there is 0.068 to 0.089 LSB off level 4 (0.05 allowed). The widths at the gate output
at a 5 ps step were monotonic at ss in a development run, so part of the spread is the
one-lap measurement at 10 ps. A smaller unit at ss (the step follows the plain gate, which
is 1.6 times slower there) and a finer step in the deck were the next changes. The rppd
dither below replaced this gate, and the next entry shows that the outliers came from the
lap detector's operating point, not from the step.

The rppd dither, and dither levels that started from a metastable detector
--------------------------------------------------------------------------

The unit delay now follows rppd and gate oxide instead of a gate. When admit_c rises,
MD3 (4 um) pulls dither_pull low, and admit_slow_b follows through R1 (rppd, 0.5 by
3.78 um, about 2.1 kohm at tt). MD3's on-resistance is 150 to 260 ohm from ff to ss, so
R1 sets the time constant, and the node falls to the buffer's threshold, a fixed fraction
of vdd. Each unit is an NMOS capacitor (0.2 by 0.6 um) with its gate on admit_slow_b and
its source and drain on dth_b of its bit, so it loads the node only while its channel is
held at vss. The series PMOS switches are gone. They passed a node falling towards vdd/2,
where a PMOS at ss_1p08V_0C is nearly off, and their resistance was a gate's. The bit
inverters are inv_1, inv_2, inv_4 and inv_8, so every unit sees the same source
resistance. The trailing edge still leaves through admit_c alone, and only MD3 was
widened on admit_c.

Two sizings failed on the way (gate-only runs of tdc_inject with one element as load,
gear at 2 ps, not the dither deck):

- 0.6 by 0.3 um units, R1 at 3 kohm, MD3 at 2 um and the old 3/1 um buffer gave 4.6 ps
  a step at tt and an admitted pulse 48 ps narrower than the plain gate's at level 4,
  which adds as much to T_off. The fixed load on the node was worth 17 units, because a
  short wide unit still shows 0.36 of its capacitance with its channel off. Long narrow
  units, a smaller buffer (1.5/0.5 um) and a 0.5 um MF2 (admit_c always falls first, so
  MF2 sets no edge) cut the fixed load.
- MD3 at 2 um has 370 ohm at tt and 525 ohm at ss_1p08V_70C. Against the 1.7 kohm that
  the smaller load needs, the driver was a fifth to a quarter of the time constant, and in
  the first cut the step was 1.24 times larger at ss_1p08V_70C than at ff_1p32V_0C. MD3 is
  now 4 um and R1 longer, and the ratio is 1.15.

At the final sizing the gate-only runs give a step of 3.04 ps at tt, 2.91 and 3.09 ps at
the ss corners and 2.68 ps at ff_1p32V_0C, falling by 3 to 10% from level 0 to 8. At tt
with vdd at 1.14 V instead of 1.2 V the step moves by 1% (the plain gate's by 8%). At
level 4 the admitted pulse is 9 ps wider than the plain gate's at tt, 28 ps wider at
ss_1p08V_70C and 2.5 ps wider at ff_1p32V_0C, so T_off falls by as much. convert was not
run again.

The dither deck (signoff sim, schematic, shared trap settings at 10 ps, each supply's
trimmed code) still fails at the slow corners, and not because of the dither. At every
level where an offset left the line, the operating point had put the lap detector's
one-shot half-way (pulse and pulse_b at 0.53 to 0.65 V, as in "The lap detector can start
from a metastable operating point"). Its crowbar current drops vdd_sw by 1 to 9 mV, which
slows the stretcher and moves both edges of admit_c by about 2.4 ps. The levels were found
by printing the operating point at each level. Which ones start metastable changes with
the netlist's device order and the corner. The plain gate's netlist starts metastable at
level 5 at tt and at levels 2 and 5 at ss_1p08V_0C, which accounts for its outlier at tt
and its negative step at ss_1p08V_0C. The rows marked held come from a diagnostic copy of
the deck with ``.ic`` holding the detector's pulse low and pulse_b high. Every offset at
the unaffected levels is the same to 0.01 ps with and without it.

+--------------+---------+-----------+-------------+--------------+-----------------+
| corner       | step,   | s/alpha   | min step,   | mean error,  | metastable      |
|              | ps      |           | ps          | LSB          | levels          |
+==============+=========+===========+=============+==============+=================+
| tt_1p20V_27C | 3.07    | 0.144     | 2.90        | 0.004        | none            |
+--------------+---------+-----------+-------------+--------------+-----------------+
| ss_1p08V_0C  | 3.20    | 0.148     | -1.20       | 0.022        | 7               |
| (held)       | 2.99    | 0.138     | 2.90        | 0.002        |                 |
+--------------+---------+-----------+-------------+--------------+-----------------+
| ss_1p08V_70C | 3.20    | 0.146     | -4.22       | 0.298        | 4               |
| (held)       | 3.20    | 0.151     | 3.10        | 0.002        |                 |
+--------------+---------+-----------+-------------+--------------+-----------------+
| ff_1p32V_0C  | 2.69    | 0.115     | 2.40        | 0.003        | none            |
+--------------+---------+-----------+-------------+--------------+-----------------+
| ff_1p32V_70C | 2.53    | 0.113     | 1.55        | 0.002        | 2, 3            |
| (held)       | 2.58    | 0.116     | 2.35        | 0.007        |                 |
+--------------+---------+-----------+-------------+--------------+-----------------+

Held, s is alpha/8.7 to alpha/6.6 at every corner, inside alpha/12 to alpha/4.5, every
step is at least 2.35 ps, and the references' mean is within 0.007 LSB of level 4. The
admission deck passes every case at tt and ss_1p08V_70C (cases_failed 0). The deck must
settle the detector before the pulse (as the admission deck does by arming at 40 ns), or
hold it at the start, before its dither figures can be read at the slow corners.

The macro fixture now starts the one-shot in its idle state with ``.ic`` (pulse, lap and
the reset delay low), as convert's decks do, and gives every node a 1 Tohm shunt, without
which the held operating point found no solution at ff_1p32V_70C. With the scaled element,
the reworked stretcher and the new DAC's trimmed codes, the dither deck then gives:

+---------------------------------------+--------------+-------------+--------------+-------------+--------------+
| dither deck, schematic                | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
+=======================================+==============+=============+==============+=============+==============+
| step, ps                              | 3.11         | 2.97        | 3.22         | 2.74        | 2.60         |
+---------------------------------------+--------------+-------------+--------------+-------------+--------------+
| s/alpha                               | 0.141        | 0.135       | 0.146        | 0.120       | 0.116        |
+---------------------------------------+--------------+-------------+--------------+-------------+--------------+
| smallest step, ps                     | 2.98         | 2.83        | 3.12         | 2.31        | 2.36         |
+---------------------------------------+--------------+-------------+--------------+-------------+--------------+
| references' mean against level 4, LSB | 0.003        | 0.002       | 0.003        | 0.010       | 0.003        |
+---------------------------------------+--------------+-------------+--------------+-------------+--------------+
| alpha at level 4, ps                  | 22.1         | 22.0        | 22.0         | 22.9        | 22.4         |
+---------------------------------------+--------------+-------------+--------------+-------------+--------------+

s is alpha/8.6 to alpha/6.8 at every corner, every level is monotonic and the references'
mean is within 0.010 LSB of level 4, so the dither holds its window.

The count moved with the maximum step
-------------------------------------

convert at tt with gear and a 5 ps step counted 94, 46 and 6 against 96, 46 and 6 at
10 ps, so N for 2 ns moved by 2.1%, against the 1% that the plan allows. The settings
study (``make settings-study``) ran the 2 ns whole-macro conversion and the model's short
runs at one code (16 at tt, 19 at ff_1p32V_0C, the corner with the fastest edges) under
each setting. CPU seconds are for the 2 ns conversion and the short runs together, taken
with five to eight other runs on the machine's eight cores, so they compare with each
other rather than with a quiet machine.

+---------------+----------------------------+----------------------------+
| method,       | tt_1p20V_27C               | ff_1p32V_0C                |
| reltol, step  | N, model, alpha ps, CPU s  | N, model, alpha ps, CPU s  |
+===============+============================+============================+
| gear 1e-4 10  | 96, 95.1, 21.090, 695      | 87, 88.8, 23.187, 748      |
+---------------+----------------------------+----------------------------+
| gear 1e-4 5   | 94, 94.3, 21.407, 1009     | 87, 86.7, 23.271, 784      |
+---------------+----------------------------+----------------------------+
| gear 1e-4 2.5 | 94, 94.2, 21.435, 2079     | 87, 86.6, 23.300, 1495     |
+---------------+----------------------------+----------------------------+
| trap 1e-4 10  | 94, 94.4, 21.437, 703      | 87, 87.0, 23.220, 505      |
+---------------+----------------------------+----------------------------+
| trap 1e-4 5   | 94, 94.2, 21.430, 1100     | 87, 86.7, 23.287, 875      |
+---------------+----------------------------+----------------------------+
| trap 1e-4 2.5 | 94, 94.2, 21.442, not kept | 87, 86.6, 23.306, not kept |
+---------------+----------------------------+----------------------------+
| gear 1e-3 10  | 95, 95.2, 21.108, 606      | 88, 88.5, 23.011, 465      |
+---------------+----------------------------+----------------------------+
| trap 1e-3 10  | 94, 94.4, 21.307, 666      | 87, 86.9, 23.322, 445      |
+---------------+----------------------------+----------------------------+

The first-lap widening of the 2 ns pulse was 253 to 258 ps at tt and 192 to 197 ps at
ff_1p32V_0C under every setting, and its departure at 0.2 ns -14.7 to -16.2 ps, so the
step's error was in alpha over every lap, not in the entry. Gear at 10 ps loses about
1.6% of alpha at tt, and with reltol 1e-3 alpha moves by 0.6 to 0.9% at either method.
Trap with reltol 1e-4 at 10 ps counts the same N as every 2.5 ps run at both corners, with
alpha within 0.03% of trap at 2.5 ps at tt and 0.4% at ff_1p32V_0C, at the cost of gear at
10 ps. It is the shared setting (benches/ring_settings.spice) of convert, its short runs,
energy, trim_step and the dither deck. The trap runs at 2.5 ps first failed in their
analysis, because steps shorter than the ten printed digits repeat a time in the waveform
file; the reader now keeps the later sample of a repeated time, and those two rows were
analysed again from their waveforms, so their CPU time was not kept. ``make half-step``
(convert at 5 ps, trap) then counts 94 at tt (code 16), as convert does at 10 ps, and 93
at ff_1p32V_0C (code 20), where convert at 10 ps counts 94. That is one count, 1.06%,
against the 1% that the plan allows: alpha moved by 0.40% (21.659 to 21.746 ps) and the
model's count, which is not rounded, by 0.49% (93.91 to 93.45), and that small move took
the count across an integer. At N near 94 any such crossing is more than 1%, so the
half-step figure is listed with its cause rather than read as met. No convert run at any
corner stopped on "timestep too small" in the CI run.

The criterion was then changed to what a step can move (design review R33, R38): alpha and
the model's unrounded N for 2 ns within 1% at half the step, at the code that the base
run's search chose, since a rounded count near 94 crosses an integer on a 0.5% move.
``make half-step`` now runs the search and the model's short runs at 10 ps, then the
short runs at 5 ps at the same code. With the scaled element and the new DAC it gives, at
tt (code 19), alpha 22.203 and 22.205 ps (0.01%) and the model's N 93.13 and 92.74
(0.41%), and at ff_1p32V_0C (code 24) alpha 22.182 and 22.257 ps (0.34%) and N 93.44 and
93.10 (0.36%), both met; half_step leaves the pending list.

Trim range off centre
---------------------

The DAC was sized for vbias of about 0.68 to 0.92 V at tt before the ring's trim point
was known, so a chip whose alpha sat more than 3.2 sigma above nominal at tt could not be
trimmed, while the low side reached 9.7 sigma. The DAC below closes this.

Trim steps too coarse at the slow corner
----------------------------------------

With 16 base units of 0.18 uA, trim_step (laps 1 and 2 of a 1 ns pulse, trap at 10 ps)
gave steps in N of at most 10.6% at tt and 7.9 to 8.6% at ff, but 18.5% at ss_1p08V_0C
and 18.9% at ss_1p08V_70C, against the 15% that the specification allows. d(ln
alpha)/d(vbias) was 21 /V at ss against 14.6 /V at tt, one step moved the current by 4%
near the ss trim point (code 9 of 47 units), and the ring stretched from code 18 up at
ss, so a third of the range was wasted there.

The DAC was sized again on the scaled element's measured alpha(vbias) at every corner
(the ring with vbias forced, laps 1 and 2 of a 1 ns pulse, twelve points from 0.6 to
1.0 V) and the diode's vbias against its current, so that the steps could be worked out
for any base and unit before a DAC run. The base became 23 units of 0.135 uA (79 fingers
on the reference diode), so the ss trim point sat near code 10, where a step is 1/33 of
the current, and code 31 carried 7.3 uA. trim_step on the new DAC (schematic, trap at
10 ps):

+-----------------------------------+--------------+-------------+--------------+-------------+--------------+
| trim_step                         | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
+===================================+==============+=============+==============+=============+==============+
| largest step in N, %              | 7.3          | 12.7        | 12.5         | 7.1         | 6.6          |
+-----------------------------------+--------------+-------------+--------------+-------------+--------------+
| step across the 22.5 ps target, % | 5.8          | 9.9         | 10.4         | 5.0         | 4.5          |
+-----------------------------------+--------------+-------------+--------------+-------------+--------------+
| nearest code, its alpha in ps     | 19, 22.1     | 10, 22.2    | 10, 22.0     | 23, 22.9    | 23, 22.3     |
+-----------------------------------+--------------+-------------+--------------+-------------+--------------+
| alpha at codes 0 and 31, ps       | 69.1, 9.1    | 53.9, -6.8  | 53.4, -7.8   | 76.2, 15.3  | 76.2, 14.1   |
+-----------------------------------+--------------+-------------+--------------+-------------+--------------+
| d(ln alpha)/d(vbias), 1/V         | 11.9         | 19.2        | 18.3         | 11.2        | 9.4          |
+-----------------------------------+--------------+-------------+--------------+-------------+--------------+

The reach is what a binary DAC cannot give everywhere. The ring needs 1.44 times more
current at ff than at ss for alpha of 22.5 ps (6.3 against 4.4 uA), because the built-in
stretch is larger at ss (alpha -24 ps at vbias 1.0 V at ss_1p08V_70C against -7 to -10 ps
at tt and ff) and the diode's vbias follows the process more strongly than the tail needs. 31 linear steps that stay under 15% at the ss trim point then cover alpha
from 53 to -8 ps at ss, 3.5 sigma each way with sigma of alpha 8.74 ps from make
element-sigma at ss_1p08V_70C, but leave the fast corners trimmed at code 23 with only
7 to 8 ps of alpha above the highest code, 1.4 to 1.6 sigma at tt's 5.35 ps (trim_step's
reach_code31_sigma). A sweep of the diode's size and degeneration (a stack of W from 1.2
to 20 um and L from 0.13 to 2 um over 0 to 90 kohm) brought the current ratio between the
corners down only to 1.27, at a larger vbias step per unit. The fast corners' reach is
therefore left to the spread bench and the model's 1000 draws to judge, with sigma taken
at each corner.

The trim step missed on the schematic ring once the ring was drawn
------------------------------------------------------------------

The DAC above was sized on the schematic before the ring was drawn. On the drawn ring's
schematic (the kit's pre-layout device parameters) the element shrinks far less at a given
vbias than on its extraction: alpha of 22.5 ps needs about 0.74 V at ss_1p08V_70C on the
schematic and 0.79 V on the extraction. The schematic ring therefore trimmed at codes 2 to
3 at the slow corners, where one unit was 1/25 of the diode's current and d(ln
alpha)/d(vbias) is 25 to 31 /V, and trim_step on the schematic ring
(signoff/tdc_schematic.toml, which now holds the specification's row there) gave 21.9% at
ss_1p08V_70C. signoff/tdc.toml had only measured the extraction (5.8 to 9.4%).

Alpha against a forced vbias (the macro with an ideal vbias source, laps 1 and 2 of a 1 ns
pulse, 0.66 to 0.935 V in 25 mV steps at every corner, on both rings) and the DAC's levels
from its operating point gave each DAC's trim figures without a ring run; against
trim_step they were within 2 ps of alpha and 1.1% of the largest step. They showed that no
base and unit of the old DAC can hold both a 15% step at the schematic ring's ss trim
point and code 31's reach at the extracted ring's ff corners: the 31 codes must span from
about 3.5 uA (the schematic ring's ss trim point) to 7.5 uA, so a unit that keeps the ss
step under 15% needs a base above what the ss trim point allows. The span is wide because
the diode's vbias follows the process more than the ring needs (40 mV from tt to
ss_1p08V_70C at code 0, where the schematic ring's trim point moves by 5 mV) and because
the second tail's gate on vdd makes alpha fall with the supply.

A resistor from vdd_bias into the diode closes that span: its current grows with the
supply and, in bcs, with the fast corners. With an rppd of about 244 kohm, 19 base units
and a unit of 0.5/4 um on a reference of 98 such fingers, the schematic ring's ss trim
point and the extracted ring's ff one are 1.1 uA apart instead of 2.4. An ideal resistor
closed it further on the first grid, but the rppd's own bcs corner then pushed the ff
corners' trim points down to codes 9 and 11, so the size was searched again with the
rppd's corner values. The grid kept the reference at 0.7 um fingers; built of the unit's
own 0.5 um fingers, the reference gave smaller units and 5 to 12 mV less vbias at the ff
corners than the grid had predicted, so the base and the reference were sized again on
that DAC. In CI the schematic ring's largest steps are 6.0 to 13.5% (13.5% at ss_1p08V_70C) and the
extracted ring's 4.1 to 6.7%. Code 31 reaches 2.2 and 2.5 sigma below the target at the ff
corners on the extraction (1.7 and 2.1 before), and 1.6, 1.4 and 1.8 at tt and the ss
corners (2.0 to 2.6 before): that, and the schematic ring's code 0 at the slow corners
(alpha 25 ps at ss_1p08V_70C), is the price. Release to ready moved from 880 to 804 ns at
ss_1p08V_0C and from 285 to 638 ns at tt. convert's count at ss_1p08V_70C fell from 91 to
90 at alpha 21.96 ps (21.84 before), while the model's count, whose lap map takes alpha
flat down to the 0.2 ns pulse's third lap although the ring's loss grows below about 600
ps there, stayed 2.8 laps above it: 3.06% against the 3% limit, on the pending list for
the model. The two CI runs with this DAC took 264.1 and 253.3 CPU minutes against 200
(ci_budget on the pending list): the schematic ring's trim step added about 22 of them,
the extracted ring's trim step runs more codes, and the machine ran the unchanged
drawn-ring part twice as slow as before.

The random error misses at the slow corners on a first estimate
---------------------------------------------------------------

ngspice devices are silent in transient, so the random error is an estimate from .noise.
A first estimate held one element's first inverter at its switching point and divided
its output noise from 1 MHz to 2 THz by the slew of a passing edge: 0.73 LSB at tt and
1.15 at ss_1p08V_70C at the trimmed code. That overstates what an edge sees, because the
DC point's noise includes the inverter's full gain up to its output pole.

The edge_noise deck (``make edge-noise``) now takes each of an element's four transitions
on its own. A chain of elements on the real DAC at the trimmed code gives the transition's
slew at mid-supply, its 20 to 80% time tau and the node voltages at the crossing. A copy of
the element held at those voltages gives the node's noise spectrum, and the noise that
builds up over the transition is that spectrum weighted by 4 sin^2(pi f tau), which for a
capacitive node is the noise charge that the channel current puts on it during tau. The
node's rest noise before the transition is added, and sigma_t is the result over the
slew. The width then walks over both edges, 32 elements and N laps.

+-------------------------------+------+-------------+--------------+-------------+--------------+
| edge_noise (schematic)        | tt   | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
+===============================+======+=============+==============+=============+==============+
| sigma_t, rms of the four, ps  | 0.078| 0.107       | 0.132        | 0.051       | 0.065        |
+-------------------------------+------+-------------+--------------+-------------+--------------+
| random error, LSB             | 0.40 | 0.53        | 0.67         | 0.23        | 0.31         |
+-------------------------------+------+-------------+--------------+-------------+--------------+
| same, band cut at 100 GHz     | 0.35 | 0.47        | 0.60         | 0.20        | 0.27         |
+-------------------------------+------+-------------+--------------+-------------+--------------+
| DC-point bound, LSB           | 0.73 | 0.93        | 1.15         | 0.43        | 0.55         |
+-------------------------------+------+-------------+--------------+-------------+--------------+

N is 2000 ps over alpha from laps 3 to 5 of a 2 ns pulse in the macro (86 to 94), and the
DAC's own noise (budget 0.17 LSB) is left out. The estimate misses 0.5 LSB at both slow
corners, by 0.03 and 0.17 LSB, and by 0.19 at ss_1p08V_70C once vbias noise is added in
power. The figure grows with the log of the band's top, because above 100 GHz the spectra
fall only as the square root of frequency, and it scales roughly with tau, whose 20 to 80%
definition is a convention. The element's trade (edge current and node capacitance
against energy, or a trim target up to about 23 ps to cut N) is the next circuit change,
before the ring is drawn. This is open and listed under random_error.

The edge-noise estimate against a seeded transient
--------------------------------------------------

Before the element is traded for noise, we checked the edge_noise method with a transient in
which the devices do make noise. noise_check (``make noise-check``, outside CI) drives a 1 ns
pulse through a 50 ohm source and two plain elements into eight noisy elements, loaded by two
plain ones, on the real DAC at the trimmed code with vbias loaded like the ring. Eight
elements give a width spread of 0.4 to 0.6 ps, a thousand times the simulator's own scatter,
and keep a run near 70 CPU s. The noisy copy of the element is written at run time from
build/netlist/tdc_shrink_cell.spice. Each MOS gets a 0 V source in series with its drain and
a current across drain and source of ``c |Id|^(p/2) x(t)``, where x is a unit normal sequence from
numpy's generator at a fixed seed, linear between samples 1 ps apart. Twelve seeds carry six
pulses each, 2 ns apart, and each pulse's mean over the seeds is taken out before sigma is
pooled (72 samples, 66 degrees of freedom, about 9% on sigma).

c and p come from .noise. Each device alone, with its terminals held at the element's node
voltages, gives its own drain-current noise density through the 0 V source and a noiseless
CCVS. It is read at 10 GHz, where it is white (the 1 GHz value agrees within 4% for every
device that conducts), so flicker noise is left out, since 1/tau is 14 to 30 GHz. c comes from
the density at the stage's DC switching point and p from the transition where the device
carries the most current. The edge devices give p = 0.58 to 0.62, near the square-law gm,
so the noise follows gm rather than ``|Id|``. A density in proportion to ``|Id|`` sized at the
switching point would put 2.3 to 2.8 times the .noise density on the driving devices at the
crossings. The tails sit in triode and keep 4kT g_ds0 (4.4e-22 to 6.0e-22 A^2/Hz) whatever
their current, so their p is 0.

Two parts of the estimate are not in the transient. A current law cannot give an edge device
at rest, in triode with no current, its 4kT g_ds0, so the node's rest noise that edge_noise
adds (0.56 to 0.74 mV, about a fifth of the variance) is missing apart from the tails' share.
The density of the edge devices also rises above 10 GHz (1.1 to 4 times in power at 100
GHz), and the sequence stops near 300 GHz. The table therefore gives the prediction
sqrt(8 sum sigma_t^2) in full, its transition part alone (the rest noise taken out of each
sigma_v) and the width's with the band cut at 100 GHz.

+---------------------------------------------+----------------------+----------------------+
| noise_check against edge_noise (schematic)  | tt_1p20V_27C         | ss_1p08V_70C         |
+=============================================+======================+======================+
| width sigma, ps: measured                   | 0.387                | 0.623                |
+---------------------------------------------+----------------------+----------------------+
| predicted (measured/predicted)              | 0.442 (0.88)         | 0.748 (0.83)         |
+---------------------------------------------+----------------------+----------------------+
| transition part (measured/predicted)        | 0.394 (0.98)         | 0.672 (0.93)         |
+---------------------------------------------+----------------------+----------------------+
| band cut at 100 GHz                         | 0.385                | 0.667                |
+---------------------------------------------+----------------------+----------------------+
| leading edge, ps: measured, predicted       | 0.293, 0.314 (0.93)  | 0.490, 0.528 (0.93)  |
+---------------------------------------------+----------------------+----------------------+
| trailing edge, ps: measured, predicted      | 0.256, 0.311 (0.82)  | 0.448, 0.529 (0.85)  |
+---------------------------------------------+----------------------+----------------------+
| width scatter with the noise at zero, ps    | 0.0002               | 0.0006               |
+---------------------------------------------+----------------------+----------------------+
| samples                                     | 72                   | 72                   |
+---------------------------------------------+----------------------+----------------------+
| CPU of noise_check, minutes                 | 15.3                 | 15.4                 |
+---------------------------------------------+----------------------+----------------------+

The runs use the shared settings (trap, reltol 1e-4) with a 1 ps maximum step. The
sequences are pwl functions of B sources, which set no breakpoints. A voltage source's pwl
or trrandom restarts the step at every sample (4.4 steps a ps on a test deck). A probe (one more
sequence into 1 kohm and 20 fF) shows that the simulator injects 0.98 of the intended rms,
and the run with the noise scaled to zero on the same settings moves the width by less than
0.001 ps from pulse to pulse. The width entering the noisy elements spreads by 0.008 to
0.015 ps.

The transient lacks the rest noise and the band above about 300 GHz, so the prediction that
it should meet lies roughly between the transition part and that part cut at 100 GHz (0.34
to 0.39 ps at tt, 0.60 to 0.67 ps at ss_1p08V_70C). It measures 0.387 and 0.623 ps, inside
both ranges, and 0.98 and 0.93 of the transition part, within its 9%. The 4 sin^2(pi f tau)
weighting of a spectrum held at the crossing voltages therefore holds for noise that follows
the device through the edge. The whole estimate is 1.14 to 1.20 times what the transient
measures, by about the rest noise that the transient cannot carry. That rest noise is the
node's kT/C and stays in the estimate, so edge_noise's figures (0.40 and 0.67 LSB) stand for
the element's trade. Both figures are estimates sized from .noise.

The element's jitter trade
--------------------------

With the method checked, the trade was made on edge_noise's figure. The four transitions'
sigma_v are nearly equal (1.41 to 1.61 mV at ss_1p08V_70C), so node capacitance sets them,
and wider pull-ups that bring the rising slews up to the falling ones also load the
previous stage: on the estimate they give about the same as scaling the whole element for
the same energy. Scaling the whole element keeps alpha(vbias), the loop delay and the
built-in stretch nearly where they were, so the DAC and ring_hold are not disturbed.
sigma_t then falls as one over the square root of the scale, and sigma of N as alpha to
the -1.5 for a higher trim target. Three attempts were recorded.

1. The first element (0.40 LSB at tt and 0.67 at ss_1p08V_70C, at alpha 21.4 ps).
2. Every device and both wire estimates scaled 1.4 times. edge_noise at ss_1p08V_70C gave
   0.47 LSB at alpha 24.5 ps (0.53 at 22.5 ps), but energy at tt came to 408.2 pJ (macro
   384.3, counter 23.9, N 96 at code 17 with the 21.5 ps target), over the 400 pJ limit.
   From the two energy runs the ring itself takes about 234 pJ of a conversion at the first
   size, and the rest of the macro about 56 pJ.
3. Every device scaled 1.3 times (edge devices 2.6 and 1.625 um a finger, tails 52 and
   28.6 um, wire estimates 3.4 fF) with the trim target moved from 21.5 to 22.5 ps. This is
   the element now.

+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+
| make edge-noise, schematic                          | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_70C | ff_1p32V_0C | ff_1p32V_70C |
+=====================================================+==============+=============+==============+=============+==============+
| first element: random error, LSB (alpha, ps)        | 0.40 (21.4)  | 0.53        | 0.67 (21.4)  | 0.23        | 0.31         |
+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+
| scaled 1.3 times, target 22.5 ps: random error, LSB | 0.33         | 0.43        | 0.55         | 0.20        | 0.27         |
+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+
| its alpha at the supply's trimmed code, ps          | 22.3         | 23.2        | 22.6         | 23.4        | 22.6         |
+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+
| its sigma_t, rms of the four transitions, ps        | 0.069        | 0.094       | 0.116        | 0.045       | 0.057        |
+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+
| same, band cut at 100 GHz, LSB                      | 0.29         | 0.38        | 0.49         | 0.17        | 0.23         |
+-----------------------------------------------------+--------------+-------------+--------------+-------------+--------------+

The estimate at ss_1p08V_70C, 0.55 LSB, still misses the 0.42 budgeted for the element and
the 0.5 of the specification, and ss_1p08V_0C sits on the budget. On this estimate 0.42 at
ss_1p08V_70C needs the element about 2.2 times its first size at a 22.5 ps landing, near
570 pJ a conversion, and a trim target above 23 ps leaves N under 83 where T_off is near
100 ps. random_error therefore stays listed with this figure. The seeded transient
measured 0.83 of the full estimate at ss_1p08V_70C, the rest being the node's kT/C at rest,
which the transient cannot carry, so the figure is not lowered by it.

Beside it, the last CI run gives the element now (schematic, each corner's trimmed code):
energy 372.3 pJ at tt (macro 349.3, counter 23.0), ring_hold 2.3 ns at ff_1p32V_0C on a
2.88 ns loop (3.0, 3.0, 3.0 and 2.6 ns at the other corners), loop delays of 3.93, 5.36,
5.75, 2.88 and 3.19 ns, and T_off of 33, 51, 53, 11 and 9 ps.

vbias moves during a conversion
-------------------------------

convert measures a peak-to-peak vbias excursion of 343 uV at tt and 250 to 482 uV at
the other corners over the 2 ns conversion, against the plan's 100 uV. The cause is the
kick of the 32 tail gates as the edges pass, through the DAC's output resistance of about
25 kohm.

Closed by judging the excursion on what it does to N, which the plan now budgets (at most
0.2 counts). convert takes d ln(alpha) / d vbias from the trim search's two codes (their
alpha and their vbias at rest, before the pulse), takes each lap of the 2 ns conversion at
its own mean vbias against vbias at rest, and prints the sum as vbias_effect_counts. In
convert at tt and ss_1p08V_70C (schematic, ``signoff sim ... convert``, before the CI run)
the excursion is 444 and 325 uV peak to peak, but the lap means move so little that N
moves by 0.043 and 0.038 counts; vbias in the second half of the conversion sits 14 and
7 uV from rest. The CI run's figures at every corner are in the README.

The model also took alpha while the kick was there (laps 3 to 5). It now takes its alpha
and alpha(W) back to vbias at rest through the same gain: over the fit laps vbias sits
114 uV (tt) and 82 uV (ss_1p08V_70C) from rest, so alpha moves by 0.14 and 0.15%
(22.172 to 22.203 ps, 22.542 to 22.576 ps), far less than the 0.6% that the review
estimated. model_agreement is 0.14 and 1.81% at those corners (0.26 and 1.95% before).
The trim search now picks, among the codes that it ran next to its result, the one
nearest the target at rest.

DAC settling at the fast corners
--------------------------------

dac_wake settles vbias to 0.1% in 0.67 us at ss_1p08V_0C but in 0.79 us at ff_1p32V_0C
and 0.84 us at ff_1p32V_70C, where vbias overshoots by 72 to 87 mV while the iref pin's
5 pF charges. The 0.8 us aim is missed at ff_1p32V_70C.

Closed: the wake row has since been built (the wake deck, pd released with the reference
switched by the same edge) and is met at every corner. With the present DAC (its filter
capacitor at 0.5 pF) the signoff run of this change gives ready at 634 ns at tt, 796 at
ss_1p08V_0C, 763 at ss_1p08V_70C, 715 at ff_1p32V_0C and 771 at ff_1p32V_70C against
1000 ns (schematic). With 1.3 pF it had reached 1043 ns at ss_1p08V_0C once the scaled
ring's tails loaded vbias.

Counter image not found from a clone in a mixed-case folder
-----------------------------------------------------------

convert named the counter's Icarus image by the project's absolute path in the d_cosim
model, and ngspice lowers the case of sim_args. A clone in a folder with capitals in its
name ran every conversion without a counter and the bench failed ("Unable to open input
file"). The bench now copies the image beside its runs and names it by a lower-case
relative path.

The lap detector can start from a metastable operating point
------------------------------------------------------------

In a deck that starts from the operating point with the macro powered, the detector's
one-shot can sit half-way (0.59 V on its internal node at tt) and fire one lap within the
first 2 ns. The wake bench sees the same spurious lap, and busy high for 18 to 28 ns, when pd
is released. No conversion is affected, because the counter is cleared before every
conversion and arm comes later, but a deck must hold clear_n low and wait for busy to fall
before it arms (the admission deck arms at 40 ns).

convert's short runs arm at 3 ns, inside that window, and with the stretcher change the
operating point landed half-way at ff_1p32V_0C and then at tt, so a stray lap held busy
high across the conversion. convert's decks now start the one-shot idle with ``.ic`` on
its pulse, lap and delay nodes. The admission deck at ss_1p08V_70C shows start_laps = 1
again with the change, in no case's condition.

CI had no room for the drawn ring, the model and the logic
----------------------------------------------------------

CI took 191.5 CPU minutes on a quiet machine and 247.5 on a loaded one before the drawn
ring, the model, the spread bench and the logic flow, against 200 in all. signoff ran a
job a core and convert ran two ngspice processes of its own in each, so up to 16 ran on 8
cores, and the same runs cost about a third more CPU. trim_step simulated all 32 codes
(478 to 661 CPU s a corner), and dither and admission ran at every corner.

convert and energy now run one ngspice process at a time, and signoff's -j is the core
count. trim_step runs codes 0 and 31 and walks from the supply's trimmed code across N 75
to 125 (7 to 11 codes, 147 to 205 CPU s), ring_hold searches its width grid from 2.6 ns
(two to four runs), wake stops at 2 us, energy stops at the end of its slot, and
admission counts with the d_cosim counter at a 30 ps step. dither and admission run at tt
and ss_1p08V_70C in CI and at every corner in ``make blocks-all``, and the edge noise deck
runs in ``make edge-noise`` outside CI. The last CI run took 102.1 CPU minutes and 19
minutes of wall time: signoff run 94.1, of which convert is 61 (the three whole-macro
conversions, which the specification asks for at every corner, are 51), make blocks 7.3
and make dac-spread 0.6; the run before it, with the same figures, took 111.6. Only 10 to
18 minutes of the 120 for the schematic-level part are left for the extracted ring, so the next room must come from convert itself, for example
the trim search's runs once the production trim on the model chooses the code.

CI over its schematic budget after the element was scaled
---------------------------------------------------------

The CI run after the element was scaled and the DAC sized again failed (exit 1, 24
minutes of wall time, 132.1 CPU minutes): the planted fault's patch was written for the
element's old 2 um and 1.25 um fingers and no longer applied, so the fault could not be
planted. The patch now edits the 2.6 um and 1.625 um fingers, and ``signoff sim ...
ring_hold --corner ff_1p32V_0C`` on a patched copy holds 0 ns there (caught). The same
run also showed the schematic part over its 120 CPU minutes: signoff run 121.0 (with the
fault failing at once), make blocks 10.4 and make dac-spread 0.5.

A signoff run of the landed design on a quiet 8-core machine took 128.9 CPU minutes with
the fault: convert 81.2 (its three whole-macro conversions 55), trim_step 18.4 (8 to 14
codes a corner at about 20 s each, of which about 2.7 s is the reset and the operating
point), energy 10.8, wake 8.9, ring_hold 5.0, the planted fault about 4 and sleep 0.6.
Three cuts make room, none of which drops a figure of a row:

- wake runs at a 1 ns maximum step instead of 0.25 ns. t_ready is within 0.05 ns of the
  0.25 ns figure at every corner (634.15 against 634.20 ns at tt, 796.21 against 796.22 at
  ss_1p08V_0C), and the run takes about 40 CPU s a corner instead of 107. The 1 ns step
  that once stopped on a too small step at tt did not do so on the present ring.
- energy runs at the supply's trimmed code, as the wake, dither and admission decks do,
  with no trim search of its own (convert's search picks the same code, 19 at tt, and
  prints it), and clocks its kit-cell counter run at a 100 ps maximum step, which gives
  22.997 pJ against 23.001 pJ at 50 ps. e_conv_pj is 372.27 pJ against 372.28.
- The dither and admission decks leave CI and run at every corner in ``make blocks-all``,
  whose figures the README records.

The CI run after these cuts (fresh clone, empty HOME, 8 cores) still took 137.1 CPU
minutes: signoff run 136.1, make dac-spread 0.9. A second one after a code review that
changed no simulation took 121.3 (signoff run 120.4, make dac-spread 0.7, 21 minutes of
wall time, at most 8 ngspice processes at once) with every figure the same, so the
schematic part was 121.1 and 137.0 in two runs of the same work. The longest single run, the 2 ns
conversion at ss_1p08V_70C, took 611 and 744 CPU s in those runs (668 and 590 at
ss_1p08V_0C), over the plan's 10 CPU minutes, and was listed as longest_run (closed in the next entry). The same benches ran slower than in the
signoff run above: convert 91.0 minutes against 81.2 (the 2 ns conversion at
ss_1p08V_70C 744 CPU s against 610, and 668 against 577 at ss_1p08V_0C), energy's 2 ns
conversion 610 s against 493, so the machine moves these figures by 10 to 20% from run to
run. Most of the rise since the last landing is the machine, not the design: convert at
tt on the sources of that landing (commit 3a93f9e, code 16), run alone on this machine in
this session, took 893 CPU s with its 2 ns conversion at 460 s, where that landing's CI run
gave 359 s for the same conversion; the present design takes 933 to 1033 s a corner at tt
with its 2 ns conversion at 481 to 491 s. The short 2 ns run at tt took 49.8 CPU s with the
landing's netlists and 45.3 s with the present ones, run side by side. The schematic part
stayed over its 120
CPU minutes and was listed as ci_budget (closed in the next entry, where the last CI run
took 113.4 for the schematic part). What is left to cut is inside the rows: convert's
three whole-macro conversions at five corners (the specification asks for each) are 76
minutes, its trim search and short runs 15, trim_step 18 and energy 10. The trim search's
runs and part of trim_step can go once the production trim on the model chooses the code,
which is not built yet.

Where the ring's CPU goes, and the element's fingers as one instance each
--------------------------------------------------------------------------

ngspice's own accounting (``rusage all``) of convert's short 2 ns run at tt, code 19,
showed where the time goes: 2,888 time points over 28 ns (the 10 ps maximum step binds),
3.7 Newton iterations a point, 2,006 circuit equations, and 31.2 of the 33.9 s of the
transient in loading the devices, against 1.0 s factoring and 0.3 s solving. The cost is
the count of transistors evaluated at each iteration: 562, of which the ring's 32
elements hold 320, the injection gate 99, the DAC 84, the detector 48 and the header 11.
Each element drew its four edge devices as two instances each, so that each finger would
draw its own mismatch. The kit's mismatch model scales the threshold and mobility
mismatch as 1/sqrt(m W L), so one instance with m=2 draws the same spread as two fingers;
only the 4 nm width mismatch is then shared by the pair, 0.15% of 2.6 um against several
percent from the threshold. Each pair is now one instance with m=2 (the layout still draws
two devices, and signoff's LVS merges parallel devices and multiplies by m), which leaves
434 transistors in a ring run.

The same short run (deck of ``signoff sim ... convert_short --corner tt_1p20V_27C``)
took 26.1 CPU s against 37.7 with separate fingers, one after the other, and with eight
runs side by side, four of each, twice, 36.1 against 49.4 CPU s on average (27% less).
alpha moved from 22.17 to 22.08 ps and the widths of the first laps by at most 0.2 ps,
which is the simulator's step error (design failures, the count moved with the maximum
step). In convert at tt, N for 2 ns went from 93 to 92 and the 0.2 ns count's distance
from the two-point line from 1.4 to 2.2 counts (limit 3); every other count and trim code
of the five corners is the same, and ring_hold at ff_1p32V_0C still holds 2.3 ns.

The DAC's 54 unit sources could be merged the same way (48 fewer transistors), but there
the shared width mismatch would be 0.57% of 0.7 um on a whole bit instead of averaging
over up to 16 units, which overstates a bit's spread in dac_spread, so they stay
separate instances.

The machine's own speed moved as much as that: the same short run took 26 CPU s alone at
one hour and 40 to 46 s alone within the next, with the machine otherwise idle. The first
CI run after the change (fresh clone, empty HOME, 8 cores) took 140.8 CPU minutes (signoff
run 139.8, its 2 ns conversions 466 to 639 CPU s) in that slow hour; the second, at the
commit that added the speed probe, took 114.0 (signoff run 112.6, make dac-spread 0.8, the
two probes 0.5, 18 minutes 55 seconds of wall time), so the schematic-level part took
113.4 of its 120, with the 2 ns conversions at 387 to 494 CPU s, under the plan's 10 CPU
minutes for the longest run. CI now runs a speed probe, a fixed 200 ns transient of eight
elements, before and after the sign-off and prints its CPU seconds (19.0 and 13.3 in that
run, 13.4 to 20.1 in other runs of the session), so that a reader can tell a slow machine
from a slower design. A third run, after the probe's script was simplified, took 104.9
(signoff run 103.8, make dac-spread 0.6, the probes 0.4, 17 minutes 42 seconds of wall
time, at most 8 ngspice processes at once on 8 cores), the schematic part 104.4, with the
probe at 12.0 and 13.0 CPU s and the 2 ns conversions at 353 to 515 CPU s; every figure
was the same as in the second. The budget holds in the second and third runs and not in
the first; the drawn ring will make every ring bench slower again.

The drawn ring ran faster, entered wider and shrank more than its schematic
------------------------------------------------------------------------------

The ring was drawn (layout/tdc_ring.tcl) with the schematic's sizes, and signoff simulates
its extraction with the kit's ``pre_layout=0``, which takes out the overlap and fringe
capacitance that the MOS models add to a schematic. Magic found 2.8 fF of wiring on each
stage's output and 2.6 fF on each element's middle node, against the 3.4 fF that the
schematic had estimated, and 9.4 and 5.4 fF on the two tail nodes, which the schematic
did not have. Three figures moved past their limits.

- ring_hold at ff_1p32V_0C. The rows extracted with the injection gate still from its
  schematic (netlists joined by hand outside signoff, deck of the ring's own ring_hold)
  locked at 2.0 ns. With ``pre_layout=1`` on the same rows the loop took 2.81 ns a lap, so
  the lost device capacitance was the cause. The edge devices went from L 0.22 to 0.25 um,
  in the schematic and the layout script alike, and the same check held 2.3 ns.
- The injection gate, once drawn, widened a 2.0 ns pulse to 2.36 ns on its first lap
  against 2.21 ns from its schematic, and the ring held only 2.0 ns again
  (``signoff sim signoff/tdc_ring.toml ring_hold --corner ff_1p32V_0C``). The stretch
  stage's nets carried 15.7 fF (admit_late), 9.4 fF (admit_late_b) and 9.4 fF
  (stretch_drive) of wiring, against about 1 fF that its weak MS4 was sized for, because
  the gate's first layout ran them on Metal3 tracks across the whole cell. The same
  extraction with those three nets' capacitance scaled to 15% held 2.3 ns. The gate was
  placed again with the stretch chain together (3.2, 2.6 and 3.8 fF), and the drawn ring
  holds 2.3 ns.
- The trim range. trim_step on the extraction gave alpha at code 31 of 24.4 ps at tt and
  22.4 ps at ff_1p32V_0C (9.1 and 15.3 ps on the schematic), so tt could not reach the
  22.5 ps target, and convert at ss_1p08V_70C trimmed at code 27 instead of 10. In the tt
  run's netlist, removing the tail nodes' wiring gave 23.6 ps and L 0.22 um gave 19.6 ps,
  so most of the shift came with the extraction and about 5 ps with the longer edge
  devices. The built-in stretch comes from the second tail (M11, gate on vdd) being
  narrower than the first, and a narrower M11 lowers alpha at every code. At 20 um alpha
  ran from 50.5 to -0.2 ps over the codes with the tt trim point at code 11; at 23.2 um
  (4 fingers of 5.8 um) from 61.6 to 11.2 ps with tt at code 19, as on the schematic.
  M11 is now 23.2 um. trim_step on the extraction then trims tt at code 19 (22.2 ps,
  largest step 6.1%), ss_1p08V_70C at 12 (21.7 ps, 9.4%) and ff_1p32V_0C at 21 (21.8 ps,
  7.0%), with code 31 reaching 1.72 sigma of alpha below the target at ff_1p32V_0C
  against 1.4 to 1.6 before. The decks that take the trimmed code from the supply now
  take 19, 12 and 21.

- model_agreement at ss_1p08V_0C. The first CI run on the extraction gave 3.08% (limit 3;
  0.25% on the schematic) and 2.89% at ss_1p08V_70C. The model took each short run's shrink
  from laps 3 to 5, but on the extracted ring the shrink of a lap moves by up to 0.9 ps in
  a pattern of about six laps, on top of a rise of about 0.3 ps over the first eight laps
  (at tt, the same at a 5 ps step). In the whole 2 ns conversion at ss_1p08V_0C laps 3 to
  5 lost 21.9 to 22.0 ps against about 22.45 ps on average over the conversion. The fit now
  spans laps 3 to 8 (the short runs stop at count 9 instead of 6), both in convert's alpha
  and in the lap map's shrink points, which costs about 20 CPU s more for each short run at
  the slow corners. The cause of the pattern was not found. From lap 3 on, vbias and
  vdd_sw stay within 0.1 mV in the ss_1p08V_0C conversion, and at tt the inputs of the
  gate's loop path (admit_final_b, enable) within 0.5 mV; vdd_stretch, which only the
  stretch stage uses, falls by 40 mV over the first ten laps, and the dither node
  admit_slow_b moves by 14 mV from lap to lap.

Magic writes every finger as a transistor: 848 in the ring, against 315 instances in its
netlist with m=2 pairs and the dummies, which would have made every ring run about twice as slow.
tools/merge_fingers.py merges parallel fingers of the same size into one instance with m
and the mean junction areas, which keeps the total diffusion capacitance, and signoff
simulates that netlist as the project's own extraction after checking it against the
schematic and Magic's capacitance: 304 instances, of which 24 are in the four dummies. The
extracted 2 ns conversion at ss_1p08V_70C, measured alone first, took 533 CPU s (515 on the
schematic in the last CI run).

Bench failures met while the benches were brought up
----------------------------------------------------

- wake stopped at tt on "timestep too small" (node pd, 20 ns after the release, as the
  ring woke) with a 1 ns maximum step. The deck now runs at 0.25 ns.
- ring_hold judged its window from loop delays of 3.7 and 5.2 ns at code 31, but trim_step
  measures 3.9 and 5.7 ns there, so the second lap of the widest pulses fell past the end
  and tt and ss_1p08V_70C reported 2.6 and 2.3 ns where the ring holds 3.0 ns. The window
  now comes from the measured delays.
- trim_step's analysis rejected the slow corners, where the ring stretches from code 18
  up (alpha below zero). Such a code now counts as infinite N, outside the window.
- energy's kit-cell counter run found no sg13g2_nand3_1, because the netlist that signoff
  hands a command holds only the cells that the leaf blocks use. The run now includes the
  kit's standard-cell netlist itself. At the ring's 10 ps step it took 216 s; a 50 ps step
  moves the counter's energy by 0.5% and takes 96 s.
- The admission deck as first written ran 12 to 14 CPU minutes a corner, with two lone
  reference conversions beside the cases. It then ran the cases alone at a 20 ps step
  (290 to 320 CPU s), and judges a stray pulse by the count, which a 1 ns stray would
  raise past 20. With the kit-cell counter it held 1,036 transistors, of which the counter
  had 408, and the ring was idle for 80% of the timeline. The counter is now logic in
  d_cosim, the reads sit on consecutive clock edges and the step is 30 ps (every count and
  case the same as at 20 ps at tt), so it takes 150 to 182 CPU s a corner on a loaded
  machine against 433 to 483 before. It needs build/cosim/lap_counter.vvp, which make all
  builds. At tt the spurious lap from the detector's operating point (start_laps) went
  from 1 to 0 with the lighter load; it is in no case's condition.
- convert's trim search stopped with an error when a code gave alpha at or below zero,
  because it steps on ln(alpha). The present schematic without wire (the sizes drawn,
  run for the README's table of what extraction moved) gives -0.3 and -1.6 ps at the
  slow corners' start code 12 and trims at code 3 there. A code with alpha at or below
  zero now counts as below the target and off the log line: the search halves the way
  toward code 0, or into the bracket, until it has codes with a positive alpha (5 runs
  at both slow corners; tests/test_tdc_measure.py has the case).
- trim_step kept its walk's state in a plot that the next transient replaced, because
  ngspice puts a vector made with let into the current plot. The state is now made before
  the first transient.
- edge_noise named its results by plot (dc1, noise1), which do not keep their numbers
  inside signoff's runs, and its .noise saved nothing because the deck's save list held no
  noise vectors. The deck now writes each result into the constants plot, deletes the
  save list before the noise runs and returns with setplot previous.
- noise_check stopped at ss_1p08V_70C on "timestep too small" at a tail's sense source
  (one seed of eight) while the noise was written with sqrt(abs(Id) + floor), whose slope
  jumps at zero current. It is now (Id^2 + floor^2) to the power p/4, smooth through zero,
  and a law of power 0 has no current term.
- CI went over its 200 CPU minutes (201.5) with the header and DAC decks in make blocks,
  and exited 1 because its log printer failed on decks without a post log. Those decks now
  run in make block-decks outside CI (191.5 CPU minutes), and the printer reads a post log
  only where there is one.
