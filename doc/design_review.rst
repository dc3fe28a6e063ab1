Design review
=============

The plan was read against the specification before any circuit was drawn, and each
case below was worked through by hand at its worst corner. The table keeps the failing
case, how serious it was, what the design does about it, and the run that shows it.
Where that run belongs to a block or bench that is not built yet, the last column says
so, and the item is on the pending list (signoff/pending).

Since the review, the injection gate stretches every admitted pulse by a fixed amount,
because the ring drops pulses narrower than about 0.23 ns, and then shortens it by the
dither level. This changes what T_off holds (its 120 ps budget now refers to the input
width), and design failures describes both changes. Neither has been read against the
plan by a second reader yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Minimum-size element devices with the kit's mismatch give 7 to 11 ps a lap of
       spread in alpha against about 20 ps nominal, and a trim of x3 around 20 ps covers
       only 1.9 sigma.
     - serious
     - Edge devices at L 0.25 um (0.22 before the ring was drawn) as two drawn fingers, a built-in stretch
       so that the trim works on a large starved part, and a trim reach set from corners
       plus 4 sigma (see R18).
     - ``make sigma`` (16 samples of the macro at tt, code 16): sigma 6.4 ps a lap.
       ``make element-sigma`` (300 samples of one element at tt, code 16): sigma of the
       element's shrink 1.00 ps, so 5.7 ps a lap for 32 elements. The spread bench is not
       built yet.
   * - R2
     - A header small enough to leak 12 nA drops the supply of the ring by 60 to 95 mV,
       so block runs and the macro disagree and "vdd_sw within 1%" never holds.
     - serious
     - One long-channel switch sized on a droop deck and a leakage deck (R21); the model's
       short runs include the header; ready is judged on vdd_sw settling to its own level.
     - header_droop at ss_1p08V_70C, header_leak at ff_1p32V_70C, convert's min_vdd_sw,
       and the wake and sleep benches of the macro.
   * - R3
     - With the reference sink still drawing in power-down, the iref pin falls below VSS
       and a junction carries about 10 uA.
     - serious
     - The reference is off while pd is high, and the header clamps the iref pin to VSS.
     - sleep prints every pin's current and the iref pin's voltage at ff_1p32V_70C.
   * - R4
     - Without a pulse both reads give 0 and no error, which moves a corrected 2 ns result
       by 6.7 LSB.
     - serious
     - taken and busy outputs, time-outs, run dropped after each conversion, repeats,
       a range check on SN minus SN'.
     - The admission deck runs a pulse after the reads with arm still high and shows that
       it does not enter. The sequencer and its bench are not built yet.
   * - R5
     - An over-range pulse at ff_1p32V_0C leaves too short a gap, the ring locks high and
       2.5 ns reads as 0.12 ns.
     - minor
     - busy stays high on a stuck-high loop node; the sequencer saturates with err.
     - ring_hold runs a 2.6 ns pulse at every corner and prints whether the loop locked
       and whether busy stayed high: it locks at ff_1p32V_0C, and busy stays high there
       and everywhere else. The sequencer is not built yet.
   * - R6
     - A weak-inversion vbias and 0.08 ps edges put the random error over 0.5 LSB.
     - serious
     - vbias in strong inversion (0.67 to 0.88 V at tt) with d(ln alpha)/d(vbias) of
       about 13 /V; the budget is restated at ss in R19.
     - trim_step prints d(alpha)/d(vbias) and d(ln alpha)/d(vbias) at the code nearest
       the target at every corner, from the codes either side. The model is not built yet.
   * - R7
     - The energy plan left out the cost of jitter and of bias over the conversion window.
     - serious
     - Loop delay at most 6 ns at ss, bias at most 20 uA, energy counted to the end of
       the conversion slot.
     - convert prints loop_delay_ns; energy integrates every supply from arm to the end of
       the slot (busy low plus 80 ns for the synchroniser and the two reads) at tt, and
       adds a kit-cell counter clocked as many laps: 318.9 pJ, of which the counter is
       24.0 pJ against the 10 pJ planned.
   * - R8
     - The benches as planned take 415 to 515 CPU minutes.
     - serious
     - Whole-macro runs start from a settled operating point and stop at ring idle, the
       three conversions run in parallel, KLU and a 10 ps step in the ring decks.
     - CI prints its wall and CPU time; convert prints each run's CPU seconds.
   * - R9
     - A model built from element runs cannot meet 3% against the extracted ring.
     - serious
     - alpha and T_off come from short runs of the same ring netlist as the macro, at the
       same step and tolerances.
     - convert's model_error_pct (schematic). ``make half-step`` reruns convert at tt
       with a 5 ps step: N for 2 ns moves from 96 to 94 (2.1%, over the 1% aim, listed).
       Since the ring was drawn, convert simulates its extraction; the first CI run on it
       missed 3% at ss_1p08V_0C (3.08%), and the fit laps went from 3 to 5 to 3 to 8 (design
       failures).
   * - R10
     - Aiming at N = 100 ignores T_off and can leave alpha under 17 ps.
     - serious
     - The trim aims at alpha = 21.5 ps and accepts a code only with predicted N in
       83 to 97 and alpha in 17.6 to 24.2 ps.
     - convert prints code, alpha_ps, t_off_ps and the predicted counts. The model test
       with T_off = 150 ps belongs to the model, not built yet.
   * - R11
     - Noise-free references quantize the same way every time, so averaging removes
       nothing (-1.64 LSB at 0.2 ns in the worked case).
     - minor
     - The model draws noise for every conversion, and the dither (R17) steps the phase.
     - The model is not built yet.
   * - R12
     - vbias settling has no margin against 1 us.
     - minor
     - Filter time constant at most 95 ns at wcs, 0.8 us for vbias.
     - dac_wake at ss_1p08V_0C (settles in 0.67 us at code 15), and the wake bench of
       the macro at every corner.
   * - R13
     - arm rising in the middle of a pulse admits its remainder as a valid conversion.
     - serious
     - The injection gate opens only after pulse was seen low with arm high.
     - The admission deck raises arm in the middle of a 1 ns pulse at every corner: no
       lap, taken stays low, and the next 0.2 ns pulse is counted (4 to 7 laps).
   * - R14
     - arm and taken had no agreed reset.
     - serious
     - arm is a level held until the reads are done, and arm low clears taken.
     - The admission deck runs two conversions with the sequencer's arm, run and clear_n
       at every corner: taken falls 0.13 to 0.30 ns after arm, and the second conversion
       counts 10 to 12 with both reads equal. The sequencer's bench is not built yet.
   * - R15
     - Ring droop on the DAC's supply moves vbias during a conversion.
     - serious
     - The DAC runs from its own header branch vdd_bias.
     - convert prints vbias_excursion_uv and the predicted counts beside the
       transistors'. The excursion is still 250 to 480 uV against 100 uV (open, see design
       failures), and the model's dependence on time since injection is not built yet.
   * - R16
     - A repeated conversion puts the pulse source out of step.
     - serious
     - req and sel for every conversion, repeats included.
     - The sequencer's bench is not built yet.
   * - R17
     - Each corner tests one quantization phase, and there was no hardware for a dither.
     - serious
     - dth[3:0] on the injection gate, references at levels 0 to 7 and 1 to 8, Tin at 4.
     - The dither deck prints each level's offset, the step and the mean of the
       references' levels against level 4 at every corner. tt and ff are inside the plan's
       window (mean within 0.015 LSB of level 4); the slow corners are not (listed). The
       model's sweep of T_off and alpha is not built yet.
   * - R18
     - sigma of alpha at 3 ps costs about three times the energy limit.
     - serious
     - A built-in stretch near -23 ps at tt so that the trim works on a starved part of
       20 to 70 ps. sigma of alpha is 6.4 ps a lap at tt, above the 4.4 ps that the budget
       allows there, and alpha spans 1.1 to 83 ps over the codes at tt, which reaches
       +3.2 and -9.7 sigma from the 21.5 ps target, so the DAC range must be re-centred.
     - ``make sigma`` and ``make element-sigma`` at tt; trim_step prints alpha at codes 0
       and 31 at every corner. The spread bench is not built yet.
   * - R19
     - The jitter budget was priced at tt but binds at ss.
     - serious
     - Trim at alpha = 21.5 ps so that N stays at or below about 100.
     - The model's random error is not built yet.
   * - R20
     - A late pulse is still owed after the repeat and lands in the Tin slot.
     - serious
     - The source serves a request within 1 us or drops it, arm stays low 1.5 us after a
       missing pulse, and each reference count is checked against its window.
     - The sequencer's bench is not built yet.
   * - R21
     - The header was sized for less than half the ring's current.
     - serious
     - One lv PMOS of 76 um by 0.4 um: about 110 ohm at ss_1p08V_70C, 5.6% droop with
       0.55 mA, 12.6 nA of leakage at ff_1p32V_70C.
     - header_droop and header_leak; convert's min_vdd_sw.
   * - R22
     - A dither step that follows only the starved part of alpha falls to alpha/19 on a
       +4 sigma chip.
     - moderate
     - The step is the delay of dth units of switched load on a plain gate, about alpha/7
       at tt.
     - The dither deck prints s_over_alpha at every corner: 0.14 at tt, 0.09 to 0.10 at
       ff, 0.19 and 0.26 at ss, where alpha/4.5 is exceeded (listed).
   * - R23
     - The first lap widens a 2 ns pulse more than a 0.2 ns one, because vdd_sw droops
       while the pulse enters, so the 0.2 ns point sits about 15 ps below the line through
       1 and 2 ns and a single T_off misses the 2 ns count by 4 to 6%.
     - serious
     - The model takes the entry at each width from short runs and counts on the lap map
       (convert). The stretcher's slow stage runs from a filtered supply. Decoupling that
       meets the departure (244 pF) leaves vdd_sw falling for about 100 ns after entry, so
       it did not land (design failures); a vdd_sw held at its running level before the
       pulse enters is the road left.
     - convert prints entry_ps at 2, 1 and 0.2 ns and entry_departure_ps at every corner:
       -11.9 to -15.0 ps with the scaled element (schematic). Still over its 5 ps budget
       after three recorded attempts (listed as entry_departure).
   * - R24
     - One DAC step moves N by 18.7 and 19.9% at the ss corners, and a reach of 4 sigma
       and a 15% step cannot both fit in five binary bits as the DAC is sized.
     - serious
     - Base and unit sized on the schematic ring's alpha(code) at ss, with a pull-up from
       vdd_bias into the diode.
     - signoff/tdc_schematic.toml in CI: 6.0 to 13.5%, met; code 31 reaches 1.4 to 2.5
       sigma below target (extracted).
   * - R25
     - The maximum step moves N: gear at 5 ps counted 94 for 2 ns at tt against 96 at
       10 ps.
     - serious
     - The settings study (gear and trap at 10, 5 and 2.5 ps, reltol 1e-3 and 1e-4, at tt
       and ff_1p32V_0C) chose trap at 10 ps with reltol 1e-4, shared by convert, its short
       runs, energy and trim_step through benches/ring_settings.spice.
     - ``make settings-study`` (table in design failures). ``make half-step``, judged as R33
       and R38 ask, is met (see R33).
   * - R26
     - CI had no room left: 191.5 CPU minutes before the drawn ring, the model and the
       logic flow.
     - serious
     - trim_step on the codes it needs, convert and energy one ngspice run at a time with
       signoff's -j at the core count, wake to 2 us, fewer ring_hold runs, dither and
       admission at tt and the slowest corner in CI (all five in ``make blocks-all``), and
       the edge noise deck outside CI.
     - CI's log prints the CPU minutes of each part. With the scaled element, the new DAC
       and the fault, two CI runs took 137.1 and 121.3 in all on the same work, after
       wake's step went to 1 ns, energy lost its trim search and dither and admission left
       CI. Each pair of the element's edge fingers then became one instance with m=2 (434
       instead of 562 transistors a ring run, 27% less CPU for the same run side by side),
       and CI runs a speed probe before and after the sign-off. The last two CI runs took
       104.9 and 114.0 CPU minutes, the schematic part 104.4 and 113.4 of its 120, in 17.7
       and 18.9 minutes of wall time on 8 cores (probe 12.0 and 13.0, 19.0 and 13.3 CPU
       s); the first run after the change took 140.8 in an hour when the
       machine ran the same short run in 40 to 46 CPU s instead of 26 (design failures, where the
       ring's CPU goes). On the extracted ring, three CI runs on the same netlists took 111.0,
       139.9 and 118.1 CPU minutes for this part (convert 90.3 in the second, 76.8 in the
       third) with every figure the same, and at most 8 ngspice processes at once in the
       third. The last is within the 120 but with little margin against the machine's
       speed, so the production trim on the model should take over the trim search
       before the model and spread parts are added.
   * - R27
     - convert's model took T_off from the whole-macro 0.2 ns count and predicted the 2 ns
       count from it, so model_agreement judged a fit, not a model.
     - serious
     - The model's alpha, entry and end come from short runs alone (a few laps of 2 and
       1 ns, the whole life of a 0.2 ns pulse), counted on the lap map, whose end adds an
       excess exp(-(W - W1)/w0) fitted to the 0.2 ns pulse's laps.
     - convert's model_error_pct at every corner: 0.37 to 1.35% in the last CI run
       (extracted ring), met; with a flat end 3.06% at ss_1p08V_70C (design failures).
   * - R28
     - A dither unit set by a plain gate cannot hold s inside alpha/12 to alpha/4.5 over
       the corners.
     - serious
     - A unit set by an rppd resistor into the switched load, so that its spread follows
       the kit's passives.
     - The dither deck at every corner (schematic, trap at 10 ps, the trimmed code): s is
       alpha/8.6 to alpha/6.8, every level monotonic, the references' mean within 0.010 LSB
       of level 4. It runs at tt and ss_1p08V_70C in CI and at every corner in ``make
       blocks-all``.
   * - R29
     - Dummies in the drawn ring would fail LVS against a netlist without them, and a dummy
       abutting a stage would load it.
     - serious
     - Dummies with input on VSS and output open, in spice/tdc_ring.spice as well.
     - ``signoff run signoff/tdc_ring.toml``: LVS matches the drawn ring with its four
       dummies against spice/tdc_ring.spice. A dummy's input and output stop 0.5 um short of
       its edges, so the stage that abuts it sees no extra gate.
   * - R30
     - sigma of alpha at ss_1p08V_70C is 11.6 ps a lap on 16 samples, against 6.4 at tt,
       so the trim's reach must be about 35 ps there.
     - serious
     - The reach is sized on the ss spread and judged by the spread bench and the model's
       1000 draws.
     - ``make element-sigma`` (300 samples, schematic, element scaled 1.3 times): 5.35 ps
       at tt and 8.74 ps at ss_1p08V_70C. trim_step prints the reach of codes 0 and 31 in
       sigma. The spread bench is not built yet.
   * - R31
     - The random error may miss 0.5 LSB at the slow corners; the first estimate from the
       DC point's noise gave 0.67 LSB at tt and 1.0 at ss_1p08V_70C.
     - serious
     - An edge-noise estimate with each transition's own bandwidth before the ring is
       drawn, and the element's trade in the next circuit change if it misses.
     - ``make edge-noise``: 0.40 LSB at tt, 0.53 at ss_1p08V_0C, 0.67 at ss_1p08V_70C,
       0.23 and 0.31 at the ff corners for the first element; see R32 for the trade.
   * - R32
     - The element's jitter misses at the slow corners (0.53 and 0.67 LSB), and the
       estimate depends on the 20 to 80% convention and the band's top.
     - serious
     - A seeded transient with channel-noise currents sized from .noise checks the method.
       The element is then scaled 1.3 times with the trim target at 22.5 ps, within the
       energy limit.
     - ``make noise-check``: the transient measures 0.98 and 0.93 of the transition part
       at tt and ss_1p08V_70C, and the rest noise it cannot carry is the node's kT/C, so
       edge_noise stands. ``make edge-noise`` after the trade: 0.33, 0.43, 0.55, 0.20 and
       0.27 LSB (schematic, estimate from .noise). ss_1p08V_70C still misses after three
       recorded attempts and random_error stays listed.
   * - R33
     - The half-step criterion judged a rounded count, which near 94 crosses an integer on
       a 0.5% move.
     - minor
     - alpha and the model's unrounded N for 2 ns are held to 1% at half the step.
     - ``make half-step`` (schematic, scaled element, new DAC): at tt alpha moves 0.01% and
       the model's N 0.41%; at ff_1p32V_0C 0.34% and 0.36%. Met; half_step left the
       pending list.
   * - R34
     - The vbias budget was set on the excursion rather than on what it does to N.
     - minor
     - The budget is the excursion's effect on N, at most 0.2 counts: each lap of the 2 ns
       conversion at its own mean vbias against vbias at rest, through d ln(alpha) /
       d vbias from the trim search's two codes.
     - convert prints vbias_effect_counts: 0.043 at tt and 0.038 at ss_1p08V_70C
       (schematic, convert at those corners; every corner in the CI run's log), against
       excursions of 444 and 325 uV peak to peak.
   * - R35
     - With a 15% step the landed alpha can sit far below a higher target, so the jitter
       gain of the target is lost.
     - serious
     - The jitter is judged at the alpha the trim lands on. The new DAC's step across the
       target is 4.5 to 10.4%, and edge_noise reads alpha from the macro at the trimmed
       code.
     - ``make edge-noise`` prints alpha at the trimmed code (22.3 to 23.4 ps); the model's
       random_error_lsb at code and code +-1 is not built yet.
   * - R36
     - Stronger pull-ups load the previous stage and buy no more than scaling the whole
       element.
     - serious
     - The whole element is scaled, which keeps alpha(vbias), the loop delay and the stretch
       nearly unchanged. Energy bounds the scale (1.4 times came to 408 pJ).
     - edge_noise, energy and ring_hold at ff_1p32V_0C (2.3 ns held) after the trade.
   * - R37
     - The model took alpha at laps 3 to 5, while the tails' kick on vbias was still there.
     - moderate
     - The model takes alpha and alpha(W) back to vbias at rest through the measured gain;
       the trim search picks the code on alpha at rest among the codes it ran.
     - convert prints alpha_fit_ps, alpha_ps (at rest) and vbias_fit_shift_uv: the fit laps
       sit 114 and 82 uV from rest at tt and ss_1p08V_70C, so alpha moves 0.14 and 0.15%;
       model_agreement 0.14 and 1.81% there (schematic).
   * - R38
     - The half-step rerun repeated the trim search, so it could land on the other code.
     - minor
     - ``make half-step`` runs the search once at the base step and reruns the short runs
       at half the step at the code it chose.
     - ``make half-step`` prints one code for both steps (19 at tt, 24 at ff_1p32V_0C).
