Design review
=============

The plan was reviewed once before design work, by reviewers who had only the
specification, the locked limits and the plan. A second set of cases was found
later by reading the plan and the specification. The first release's benches
were then measured against its circuit, and the cases where they passed an
oscillating or incomplete result are in the third table. Each finding below
was either fixed in the plan, the circuit or the benches, or is still open and
listed in signoff/pending. The run that covers each one is named in the last
column.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ff, 85 C, 1.32 V, 0 mA: PMOS second-stage inputs would need EA_OUT
       above the amplifier's tail, so VOUT runs to VIN.
     - blocks vout at fast
     - Second-stage inputs are NMOS units of the amplifier's mirror, so
       EA_OUT sits at one mirror gate-source voltage.
     - output_voltage prints ea_out_v, tail_v and ea_margin_v; the runs are
       recorded in the design notes (R1 runs).
   * - R2
     - psr printed as a magnitude fails a maximum of -20 dB.
     - blocks psr
     - Decibels keep their sign.
     - tests/cases/psr_divider.sp prints -20.0 on a passive 1:10 divider.
   * - R3
     - A high-resistance gate node gives gain above 1 at -180 degrees beyond
       the first crossing.
     - passes an oscillating loop
     - loop_gain sweeps to 1 GHz and takes the worst margin over every
       crossing, negative where the gain is 1 or more at -180 degrees.
     - loop_gain at fast, 85 C, 20 mA, both CL (design notes); the planted
       fault with long push-pull outputs is listed in signoff/pending
       because phase_margin_economy is already missed.
   * - R4
     - Push-pull gain of 30 to 40 dB leaves the ATPS handover inside the
       input devices' mismatch.
     - costs margin
     - Push-pull gain near 20 dB, ATPS input beside the push-pull input,
       I0 and the push-pull reference from the same bias.
     - handover bench and its row.
   * - R5
     - An ideal current-sink load puts VOUT near -180 V with the macro off.
     - blocks start-up rows
     - Every load is I = iload tanh(V(VOUT)/0.1 V).
     - startup prints min_vout_v.
   * - R6
     - EN rising with EA_OUT at VSS drives VOUT to VIN.
     - costs start-up margin
     - EA_OUT is held at VIN while EN is low.
     - startup_peak row at 0 and 1 mA in both ranges.
   * - R7
     - noise and psr linearise a dead operating point and pass.
     - signs off a dead circuit
     - Operating-point decks print only with VOUT within 36 mV of 0.9 V and
       more than 10 uA from VIN.
     - tests/cases/noise_enable_low.sp and psr_enable_low.sp expect no
       figure.
   * - R8
     - slow, 85 C, 10 mA with 40 uS and 5 pF gives -15 dB of PSR.
     - blocks psr
     - gm over Cm of at least 17 uS/pF.
     - psr beside unity_gain_hz at slow, both temperatures (design notes).
   * - R9
     - fast, 85 C, 0 mA, 100 pF: the pole at FB costs about 13 degrees.
     - costs margin
     - A cap_cmim across the upper four divider units.
     - loop_gain at that point with and without it (design notes).
   * - R10
     - The whole sign-off run misses the 30-minute aim on two cores.
     - misses the CI aim
     - Budget by CPU time, short benches, faults on short rows.
     - signoff run timed under taskset -c 0,1 (README).
   * - R11
     - A 180 kOhm typical divider is 200 kOhm at the slow corner.
     - cosmetic
     - 160 kOhm typical.
     - noise prints divider_noise_uvrms.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The SENSE probe cannot see the Miller loop through Cm, the push-pull
       stage and the slave, which can oscillate at tens of MHz while every
       margin read at SENSE is healthy.
     - passes an oscillating loop
     - loop_gain has a second probe between the pass drains and the node
       that joins Cm, SENSE and the load, and prints the worse margin. The
       loop at no load with CL 0 is still unstable on that probe.
     - loop_gain, ``sense_`` and ``pass_`` figures; phase_margin_full and
       phase_margin_economy stay in signoff/pending.
   * - S2
     - EN falling kicks an unloaded VOUT upward through Cm when EA_OUT is
       pulled to VIN.
     - rail rises above 0.9 V
     - EA_OUT is pulled up by a 1 uA source only, so the divider and the
       load discharge VOUT faster than Cm charges it.
     - shutdown bench and the shutdown_peak row.
   * - S3
     - Margin is measured only at 0, 0.5 and 20 mA, not where the master
       takes over.
     - passes a ringing loop
     - Row phase_margin_handover at 0.25, 1, 1.5, 2, 5 and 10 mA with CL 0,
       30 and 100 pF, at the typical corner in CI.
     - phase_margin_handover row.

Bench review
------------

These cases were measured on the first release's circuit, which is also the
circuit of this release. The sign-off run named here is the whole
``signoff run signoff/didcot_rail.toml`` on commit f9eae75, on the schematic
netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - typical, 27 C, RANGE=1, 0.5 mA, CL 0 oscillates from 0.714 to
       1.124 V at 142 MHz in a transient with 50 ps steps, while the
       function deck's 100 ns steps damp it to microvolts and print
       1.22 mV. The load-step, start-up, shutdown, quiescent and
       supply-ramp decks were as blind.
     - rows pass an oscillating loop
     - Every transient deck kicks the load by 1 uA and judges each settled
       level over 200 ns of 50 ps steps, with its peak-to-peak ripple, and
       prints its figure only where that ripple is at most 2 mV. The
       function deck prints its ripple for its own row. A ringing bench
       applies a 20 uA, 1 us load pulse at the phase-margin points.
     - function at CL 0 in the sign-off run: 251.5 mV at typical, where
       the run stopped at its first level, against 1.2 mV with 100 pF.
       ringing_full reads 181 mV at typical, 0.5 mA, CL 0, 85 C. The
       ``*_ringing`` cases in tests/cases hold each deck's window to a
       known ripple.
   * - R13
     - noise at RANGE=0, 1 mA, CL 0 printed 68.2 and 82.9 uVrms at -20 and
       85 C while the loop oscillates there.
     - binding rows pass an unstable point
     - The noise and psr decks first kick their own point with 1 uA and
       print nothing where the 200 ns window after it rings by more than
       2 mV.
     - tests/cases/noise_ringing.sp and psr_ringing.sp (an LC tank with
       negative damping) print no figure, and the same tank without the
       negative damping prints its known noise and PSR. In the sign-off
       run the noise deck prints no figure at that point at any corner
       (521 and 620 mV of ripple after the kick at typical).
   * - R14
     - A load_regulation sweep that aborts at 10.2 mA printed 0.25 mV/mA,
       where the whole sweep gives 0.50.
     - a binding row can pass a regulator that drops out
     - The DC decks print only when the swept load reached its last value.
     - tests/cases/load_regulation_aborted.sp and handover_aborted.sp print
       nothing. Both printed a passing figure on the decks before the fix.
   * - R15
     - The margin script printed 163.8 degrees for a pass probe with five
       poles at 1 MHz and 60 dB, and turned +180.6 degrees into -179.4 at
       slow, 85 C, 20 mA, CL 0.
     - stability rows pass an unstable loop and fail a stable one
     - Both probes are judged by their unwrapped phase and by the net count
       of -180 degree crossings made at a gain of 1 or more. A probe whose
       gain is still 1 or more at 1 GHz gives no margin. Still open: the
       count assumes an open loop with no right-half-plane pole, and the
       pass probe's open loop has such a pair on this circuit (design
       notes, stability).
     - loop_margins_pass_five_poles, loop_margins_deck_five_poles and
       loop_margins_pass_leading_phase in tests/loop_margins.test.tcl, with
       loop_margins_open_at_top_command for the top of the sweep. The
       listed miss loop_margins_pass_unstable_open_loop holds the open case.
   * - R16
     - The README and the pending list gave handover 0.45 to 0.6 mA, where a
       run gave 0.295 mA at -20 C and 0.501 mA at 85 C. At fast, 85 C the
       master carries 28 % of the first 0.05 mA step, which the deck
       reported as no crossing.
     - stale figures, and a miss reported as a missing value
     - Every figure in the README and the pending list is taken from the
       values.csv of the run that they name. The handover deck prints the
       first step as an upper bound, and the last as a lower bound.
     - The README table was read against values.csv of the run on commit
       f9eae75. tests/cases/handover_first_step.sp and handover_never.sp.
   * - R18
     - 50 ps steps over whole transients would take about 340 runs and
       10 M fine points, 80 to 170 CPU-minutes.
     - misses the CI aim
     - 50 ps steps only in judged windows of 200 to 250 ns (1.5 us for the
       ringing pulse). The function deck stops at the first level outside
       the 4 % band, because an oscillating loop costs ten times the
       simulation time.
     - The whole sign-off run under ``taskset -c 0,1`` took 20 min 8 s and
       39.9 CPU-minutes, with
       the CPU time of each bench in the README.

Compensation review
-------------------

The compensation plan (Cint, the load-tracking diode, a 100:1 master mirror,
a capacitor from VOUT to GATE_MASTER and a slow COMPARE node) was reviewed
before it was built, and the changes made while closing the corners (NMOS
gate capacitors on COMPARE, four ATPS input units, the boost capacitor at
RANGE=0 only, the 0.6u tracking diode) were reviewed once more. Each
reviewer had only the specification and the changed plan. The figures in the
last column come from ``signoff sim`` runs on copies of the schematic
netlists, with the phase margin taken as the worse of the sense and inner
probes, unless the run is named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The reference's single Miller compensation cannot hold the inner loop
       over 0 to 20 mA and 1 to 100 pF.
     - blocks the phase-margin rows
     - Cint of 40 pF, the load-tracking diode and Cm of 8.1 pF.
     - phase_margin_full, phase_margin_economy and phase_margin_handover at
       every corner in the 114 loop_gain runs of the sign-off run on commit
       ffd4797: 45.2 degrees worst, on the inner probe; the ringing rows at
       every corner (20 uA pulse, 50 ps steps), 1.998 mV worst.
   * - R19
     - An 800:1 master mirror leaves the GATE_MASTER pole near the crossover
       at the handover.
     - blocks phase_margin_full at 0.5 mA
     - Eight 0.6u/0.13u diodes against the 480u master, 2 pF from VOUT to
       GATE_MASTER.
     - phase_margin_handover at every corner. Still open in the form of the
       second review's C1.
   * - R20
     - Cint cannot sit over the pass devices.
     - costs area
     - Cint is six 67u x 67u cap_cmim units of its own.
     - The README sums the capacitor plates from the schematics: about
       38,100 um2 of MIM and gate against the 0.06 mm2 macro. Open: the
       drawn area comes with the drawn core.
   * - R21
     - PSR follows the unity-gain frequency, and the pass pair nears triode
       at slow, 85 C, 10 mA.
     - costs the stretch row's margin
     - psr run first at slow, 85 C.
     - psr: -31.8 dB worst, at slow, 85 C, 100 pF, which also meets the
       stretch row. Open: an operating point of that deck puts the slave
       35.6 mV out of triode and the master 28.9 mV into it, against the
       50 mV budget (signoff/pending, pass_triode_margin).
   * - R22
     - One probe alone misses a loop.
     - passes an oscillating loop
     - Every phase-margin figure is the worse of the sense probe and the
       inner probe.
     - loop_margins tests on both probes, and the loop_gain bench.
   * - C1 (first)
     - A 15 pF MIM capacitor on COMPARE, charged by I0, stalls the master in
       a load step.
     - misses load_step_undershoot
     - NMOS gate capacitors and four input units.
     - load_step at every corner: 102.6 mV worst, against 886 mV before.
   * - C2 (first)
     - The boost branch stays active at RANGE=1 from 16 to 20 mA.
     - costs margin at full load
     - Kept, and judged by the 20 mA points.
     - phase_margin_full at 20 mA, every corner.
   * - C3 (first)
     - The tracking diode's ratio to the slave moves from 0.71 to 1.51 %
       over the corners.
     - moves the push-pull gain
     - Kept, and judged over every corner.
     - the phase-margin sweep over every corner.
   * - C4 (first)
     - The handover misses its window at the corners.
     - misses handover
     - Open, with three attempts in the design notes.
     - handover, listed in signoff/pending.
   * - C5 (first)
     - The inner probe leaves the local loop of the master and Cmaster
       closed.
     - could hide a local oscillation
     - Not measured on its own.
     - The ringing rows, at their loads, would show an oscillation of that
       loop.
   * - C6 (first)
     - Ringing near the 2 mV bound at no load, 100 pF, 85 C.
     - thin margin
     - None.
     - ringing_full: 1.998 mV at fast, 85 C, no load, 100 pF, with VOUT
       highest at the start of the window and lowest at its end.
   * - C7 (first)
     - The corner crossings were not run.
     - untested corners
     - ``make crossings`` runs them once outside CI.
     - Run once on commit ffd4797: every row met, 47.0 degrees the lowest
       margin (design notes, Corner crossings).
   * - C8 (first)
     - Finger counts of the wide devices were not stated.
     - drawing error
     - Every device above 10u is drawn in fingers of at most 10u.
     - The schematics.
   * - C1 (second)
     - A single voltage break at DRIVE with SENSE closed reads 32.7 to 41.6
       degrees at RANGE=1, 0.5 mA, 100 pF (slow and typical), and its phase
       dips to -184 degrees at 34 dB of gain at slow, -20 C.
     - the row's margin depends on the break point
     - The phase margin now includes the damping of the least-damped
       closed-loop pair, which no break point moves (R23). The general return
       ratio at DRIVE is printed beside it as information.
     - loop_gain at every point of the damping release's run (commit
       0080513): the DRIVE ratio reads 43.5 to 44.5 degrees where the fitted
       pairs are least damped (0.43 to 0.48), and the fit sets the figure.
   * - C2 (second)
     - RANGE falling at 2 mA connects the boost capacitor as the master is
       released, and VOUT dips by 1.225 V (2 mA current load) or 324 mV
       (450 Ohm) at typical.
     - no row covers it
     - Open.
     - range_change_under_load in signoff/pending, and the range_change rows
       (R25).
   * - C3 (second)
     - Load regulation at RANGE=0 over 0 to 2 mA reads 0.79 to 1.57 mV/mA.
     - the locked row covers RANGE=1 only
     - None in this release.
     - load_regulation (RANGE=1): 0.135 mV/mA worst.

Review of the drawn core
------------------------

The drawn core was measured outside CI, and the changed plan was reviewed
once by a reviewer who had only the specification, the plan and the earlier
findings. The rows below are those that the damping release answers. R25 to
R28 and R31 to R34 follow in the next table, and R29 belongs to the drawn
pass cell. The runs named are on commit 0080513 unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - Slow, -20 C, RANGE=1, 0.5 mA, 100 pF on the extracted core: the
       probes read 92 and 46 degrees while a 1 uA step rings at 3.0 MHz with
       a damping ratio of 0.23.
     - phase_margin_full met by a figure the circuit does not have
     - The phase margin is the worst of both probes and the margin
       equivalent to the least-damped fitted closed-loop pair. The
       capacitor from VOUT to GATE_MASTER is removed. Cm stays at 7.2 pF,
       since 10.8 pF missed ringing_full, ringing_economy and
       model_unity_gain.
     - tests/damping_fit.test.tcl and tests/loop_margins.test.tcl. Every
       phase-margin row met on the extracted core at every corner, least
       damping 0.426 (45.5 degrees) at slow, 85 C, 0.5 mA, 100 pF. A 1 uA
       step with 50 ps steps at the two worst points gave 0.421 to 0.428
       against the fit's 0.426 and 0.428 (design notes, Transient check of
       the fit). The design targets of 0.55 and 0.48 are missed at 11
       points (damping_target in signoff/pending).
   * - R24
     - load_step at typical, -20 C sits near a cliff in the push-pull
       reference ratio.
     - costs margin, can fail load_step_undershoot
     - Open. The cliff is whether DRIVE rests above the ATPS's trip, and the
       three attempts traded it against the master's onset pair.
     - The ratio sweep in the design notes: 479 mV at slow, -20 C with the
       ratio 15 % high, 81 mV 15 % low. load_step_undershoot_mismatch:
       242.9 mV at one of 30 samples. Both are in signoff/pending.
   * - R30
     - The first release oscillated at 142 MHz with the sense probe above
       80 degrees, and a standard vector fit flips unstable poles.
     - the changed figure could pass an oscillating loop
     - The fit covers pairs up to 500 MHz, leaves unstable poles where they
       fall, and the inner probe stays in the figure. A fit that does not
       decide leaves no figure.
     - damping_fit_growing_pair (damping -0.05, margin -5.7 degrees),
       damping_fit_growing_real_pole, loop_margins_growing_pair,
       loop_margins_unstable_open_loop_closed and loop_margins_fit_undecided.
   * - R31
     - The master path's onset pair, from the COMPARE and GATE_MASTER poles
       with a master mirror near 100.
     - can block phase_margin_full and phase_margin_handover at the onset
     - Open in this release. The least-damped pairs of the run (4.5 to 5.2
       MHz at 0.25 and 0.5 mA, 100 pF) are these, and they meet the rows at
       45.5 degrees and more.
     - phase_margin_handover and phase_margin_full at every corner. The
       onset row comes with the slave-sense ATPS.
   * - R35
     - Budget rows left behind the chosen values.
     - cosmetic
     - The chosen values are Cm 7.2 pF, no capacitor on GATE_MASTER, a
       unity gain of 0.68 to 1.31 MHz at 0.1 mA (model_unity_gain), PSR at
       worst -32.7 dB and 34,848 um2 of MIM in the macro.
     - none needed


Review of the mode changes
--------------------------

These rows belong to the third review of the plan. The runs named are the
event release's ``signoff run signoff/didcot_rail.toml -j 8`` on commit
56073b1 (extracted core, bias and pass cell from schematics), unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - RANGE falling at 2 mA takes VOUT to 0.148 V at slow, -20 C, and
       RANGE rising engages the master in 150 ns, so VOUT peaks at 1.016 V.
     - a mode change leaves the output band by up to 0.75 V
     - Partly fixed. A sink on COMPARE ramps up to just above I0 when RANGE
       falls, the ATPS is switched off only at the end of the ramp, and the
       ramp runs back down after the ATPS is enabled when RANGE rises. The
       band is met except at slow, -20 C, where the master still returns
       within about 0.5 us once the sink falls through its last 2 uA (Design
       notes, Event release).
     - range_change_band and range_change_settling rows: band 53.6 mV at slow, -20 C, 2 mA, 100 pF (49.0 mV with 450 Ohm), 5 of 48 points outside, all at slow, -20 C; settling met at 7.98 mV at most
   * - R26
     - EN low for 1 us at RANGE=1, 1 mA peaks VOUT at 0.996 V, because Cm
       drags EA_OUT below VSS and a 0.3u/10u pull-up cannot restore it.
     - an EN glitch overshoots the band
     - Fixed by the clamp and READY of R33.
     - enable_cycle rows: peak 0.9219 V at RANGE=1 (fast, 20 mA, CL 0, 85 C) and 0.9205 V at RANGE=0; floor -0.34 mV at worst
   * - R27
     - VIN dipping to 0.8 V peaks VOUT at 1.130 V, and a 30 mA overload at
       slow, -20 C at 1.017 V on release.
     - leaving dropout or overload overshoots the band
     - Open for the dip. The floor with the tail boost (R34) reached
       1.068 V on a branch that was not kept, and an NMOS-input comparator
       of FB against VREF switching current onto EA_OUT, or onto EA_OUT and
       both gates, reached 1.011 to 1.042 V in copies of the supply_dip
       decks (Design notes, Supply-dip comparator). The overload rows are
       met.
     - supply_dip_peak and overload rows: supply_dip_peak 1.137 V at fast, 0.8 V, 1 mA, 85 C; overload release 180.2 mV at worst (slow, RANGE=1, 85 C) and recovery 0.99 mV
   * - R28
     - The handover spreads from 0.113 to 0.662 mA, because the ATPS
       compares an NMOS current on EA_OUT with I0.
     - the project's handover row
     - Open. The slave-sense ATPS met the handover (0.257 to 0.702 mA) and
       its mismatch row on its own extracted core, and missed
       phase_margin_handover (27.5 degrees at typical, 5 mA, 100 pF) and
       phase_margin_full at slow, 20 mA (no crossing), so it is not in the
       macro (design notes, Slave-sense ATPS).
     - handover and handover_mismatch: 0.115 to 0.691 mA over the corners, 0.057 to 0.889 mA over the mismatch samples
   * - R31
     - The master path's onset pair, and I0's spread moving the onset
       between the sampled loads.
     - can block the phase-margin rows at the onset
     - Open. The row phase_margin_onset judges 0.9, 1.0, 1.2 and 1.5 times
       the handover that its own sweep finds. The gain cut from M waits for
       the slave-sense ATPS.
     - phase_margin_onset: 44.3 degrees at slow, 85 C, 1.5 times the handover, 100 pF; no figure at typical, -20 C, 1.0 times the handover, CL 0, where the fit did not decide
   * - R32
     - A bounded pull-up on GATE_MASTER alone holds the master on until the
       ATPS's pull-down is lost and then lets go at once.
     - blocks the range_change rows
     - Fixed as planned. The rate is bounded at COMPARE by the ramp of R25,
       and GATE_MASTER is pulled to VIN only after it.
     - range_change rows, as R25
   * - R33
     - Holding EA_OUT at VIN while EN is low pulls the rail to about -0.19 V
       at enable, and a short EN pulse at 20 mA needs about 100 uA from any
       hold.
     - blocks startup_floor and enable_cycle
     - Fixed. A one-sided NMOS follower holds EA_OUT at one mirror
       gate-source voltage while READY is low, about 100 uA at 0.25 V under
       it, and the push-pull stage and the ATPS are enabled by READY, which
       is set once EA_OUT is back near that level and held until EN falls.
     - enable_cycle as R26; startup_floor -1.60 mV at worst (slow, RANGE=1, 85 C); startup_peak 0.9267 V at worst
   * - R34
     - EA_OUT climbs from 0.07 V at about 0.78 V/us after a dip, so VOUT
       passes about 1.05 V.
     - blocks the supply_dip and overload rows
     - Open. The floor and the tail boost were built and held back (R27),
       and neither comparator form of R27 acted within the 45 ns that the
       0.4 V/us return of VIN leaves.
     - supply_dip_peak and overload rows, as R27

Review of the light load
------------------------

This row was found after the event release. Its run is the light-load
release's ``signoff run signoff/didcot_rail.toml -j 8`` on commit 93fc982.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R36
     - Pull-down mirror mismatch moved the ATPS trip below no load; VOUT
       limit-cycled (114 mV, typical, -20 C, sample 152).
     - blocks light_load
     - Push-pull mirrors drawn for matching.
     - light_load rows met: at most 5.77 mV, ripple 0.469 mV.

Review of the economy range at full load
----------------------------------------

This row was found after the light-load release. Its run is ``signoff sim``
of vout_economy_mismatch on commit 61d472a.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R37
     - RANGE=0, 2 mA, slow, -20 C: sample 28 settled at 0.809 V; the
       push-pull stage's largest pull-down met the replica diode's current.
     - blocks vout_economy_mismatch
     - Open; stronger boost mirrors missed range_change_settling.
     - vout_economy_mismatch, pending.

Review of the load step at the input range's ends
-------------------------------------------------

This row was found after the economy-range review. Its run is ``signoff
sim`` of load_step on commit ccb5d70.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R38
     - Slow, -20 C, 1.32 V: undershoot 221.8 mV; COMPARE rested 0.15 V
       lower than at 1.15 V, so the master started late.
     - blocks load_step
     - Open; two COMPARE floors met it and missed other rows.
     - load_step_undershoot_slow_vin, pending.

Review of the light-load floor
------------------------------

The floor was reviewed as a changed plan by a reviewer who had only the
specification and that plan. Its run is the loop-gain bench on copies of the
extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R39
     - Slow, -20 C, samples 86, 116, 125, 20 uA to 0.5 mA: the floor
       multiplies the master path's gain, down to -52.8 degrees.
     - blocks light_load
     - Open; floor left out.
     - light_load_band_slow_sample, pending.
