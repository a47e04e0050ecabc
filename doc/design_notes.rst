Design notes
============

Each note gives a failure met during design, its cause and the fix or the
state it was left in. Figures name the run that made them. Up to the drawn
core release every figure comes from the schematic netlists in ngspice 45 with
the PDK's models; that section names the netlist of each figure.

Kit model checks
----------------

rppd thermal noise
   A lone rppd unit (w=1u l=68u, 17.54 kOhm at 27 C) in ``.noise`` gives an
   output noise density whose square equals 4kTR to within 1 part in 10^6 at
   27 C and at 85 C. With 5.7 uA of DC current through the unit the model
   also adds flicker noise, 0.5 % above thermal at 10 kHz. The divider's noise
   figure is therefore trusted.

MOS junction areas
   One sg13_lv_pmos (w=48u l=0.13u ng=16) with ``as`` and ``ad`` left at 0
   gets as = 10.02 um2, ad = 9.12 um2, ps = 60.68 um and pd = 54.08 um from
   the kit's subcircuit, read back as instance parameters. Its drain
   capacitance (device off, drain at 0.9 V, 1 MHz) is 25.98 fF, the same as
   with the areas given explicitly, and 18.67 fF with them forced to zero.

Error amplifier
---------------

EN low left OUT at 0.74 V
   With the tail off, the weak pull-up current on OUT flowed back through the
   output-side input device into the tail, then through the diode-side input
   device into the mirror, which turned the output mirror on. An NMOS switch
   gated by EN was added in series with the diode-side input device's drain,
   so OUT and the tail both rise to VIN (7 nA at tt, 87 nA at ff, 85 C).

Input gm of 49 uS
   A W/L of 50 kept the input pair in moderate inversion at 2.5 uA. The pair
   is drawn w=220u l=1u, which gives 77 uS at tt, 65 uS at ff, 85 C and 220
   um2 of gate area.

Bias
----

Leakage and mismatch of weak-inversion units
   2u/4u units drew 82 nA with EN low at ff, 85 C and matched to about 4 %.
   1u/16u units in strong inversion with K = 4 and a 288 um rppd draw 27 nA
   and match to 0.6 % (40 mismatch samples at tt).

Start-up leg too strong
   With the start-up pull-up gated from the enable alone, its node sat 20 mV
   from turning the kick device on at ff, -20 C, and the leg drew up to
   0.8 uA. The pull-up is now throttled from the NMOS bias line and the leg
   draws about 10 nA once running.

Dead bias reported as started
   A bias that never starts stays within 5 % of its own zero final value, so
   the block bench's start-up time came out small. The bench now reports no
   start-up when any output is under 0.1 uA. An operating point cannot show
   a missing start-up, because Newton finds the live state even without the
   kick device, so only the transient is trusted for start-up.

Pass cell
---------

FB capacitor undersized
   Sizing the capacitor across the upper four divider units from the input
   device's gate capacitance and the wiring alone left a 2.8 % dip near
   30 MHz, because the rppd units carry capacitance of their own. It is drawn
   1.83 pF. cap_cmim moves by 10 % at the wcs and bcs corners while the MOS
   gate capacitance does not, so the FB/SENSE ratio is flat to 0.05 % at tt
   and to 4 to 7 % at the process corners.

Push-pull stage and ATPS
------------------------

Late handover with a replica pull-up
   The first ATPS pulled GATE_MASTER up with a replica of its input current
   limited to I0, so the pull-down only won once the input current fell to
   half of I0. The master took over between 2 and 5 mA, and the output
   current of a few microamps left a gate pole near 1 MHz. GATE_MASTER is now
   the diode of a mirror whose output is the master, so the master carries
   about 800 times the ATPS pull-down current and the gate sits at a low
   impedance at every load above handover.

Master leakage lifts VOUT
   With the diode load alone, the pull-down devices' leakage held the master
   gate 0.25 V below VIN at no load, the master supplied more than the
   divider draws, and VOUT rose to 0.915 V at tt. A keep current into
   GATE_MASTER was added. At 0.25 uA it still lost to the pull-down leakage at
   ff, 85 C, where VOUT floated to 1.258 V in the first sign-off run, and at
   1 uA the loop at ff, 85 C, no load, was left with the master's leakage as
   its only control and showed -22 degrees at SENSE with 100 pF. The keep
   current is drawn for 4 uA at tt. The input unit cannot pull the compare
   node below about 0.1 V at ff, 85 C, so the pull-down mirror still leaks and
   the master still carries about 5 uA there (operating point, ff, 85 C,
   1.32 V, no load: VOUT 0.9008 V).

Handover threshold
   I0 is the ATPS reference against which one input unit's current is
   compared, less the keep current over the pull-down ratio of 30. The
   handover load moves by a factor of ten for 25 % in I0, so I0 is drawn
   2.25u against the 2u bias diode (1.12 times the bias current), which puts
   10 % of the load on the master at about 0.45 mA at tt, 27 C (operating
   points of the whole regulator).

Stability
---------

Miller loop oscillates with no load capacitance
   A second loop-gain probe between the pass drains and the node that joins
   Cm, SENSE and the load shows the loop through Cm, the push-pull stage and
   the slave. With the draft push-pull stage it crossed 0 dB at 50 to 300 MHz
   with between -39 and +55 degrees of margin, while the SENSE probe read
   more than 80 degrees. A transient at 0.5 mA with no load capacitance
   oscillated between 0.84 and 0.97 V. The inner loop's crossover is the
   push-pull gain times the pass gm over the rail capacitance, which reaches
   hundreds of MHz with CL 0, far above the gate pole. Tried on the draft:
   a resistor in series with Cm (worse at every load), a small capacitor
   across the slave (fixes 0.5 to 20 mA but costs the SENSE margin at no load
   with 100 pF, down to -54 degrees with 1 pF), shorter and stronger
   push-pull outputs (no gain at no load), and a 2 pF capacitor from VOUT to
   GATE_MASTER (helps every load above handover). The last is kept. The loop
   is still unstable at no load with CL 0 (a transient oscillates between
   0.79 and 1.04 V at tt), so phase_margin_full and phase_margin_economy stay
   open.

Pass probe crosses -180 degrees at high gain
   The pass probe also opens the outer loop. At no load with 100 pF its
   phase passes -180 degrees at 89 kHz to 160 kHz with 45 to 57 dB of gain
   (RANGE 1 falling, RANGE 0 rising through a resonance near 20 kHz), while
   transients at both points settle cleanly. The first release therefore
   judged the pass probe by its 0 dB crossings alone. That rule also read
   163.8 degrees for a pass probe with five poles at 1 MHz and 60 dB, and a
   wrapped phase turned +180.6 degrees at slow, 85 C, 20 mA, CL 0 into
   -179.4. Both probes are now judged alike, by the unwrapped phase and the
   net count of -180 degree crossings made at a gain of 1 or more, which is
   zero for a stable loop whose open loop is stable. In the sign-off run on
   commit f9eae75 that assumption fails on the pass probe. Its gain peaks
   near 18 kHz with the phase rising by 180 degrees, as a right-half-plane
   pole pair in the probe's open loop would make it. Where the count is -1
   the margin prints near -400 degrees, and the ringing bench settles there
   (typical, RANGE=1, no load, 100 pF, -20 C: -405.3 degrees and 0.21 mV).
   Where the count is 0 the margin can print a pass while the loop
   oscillates (typical, RANGE=1, 0.5 mA, CL 0, 85 C: 92.5 degrees and
   181 mV). At the same point at -20 C the readings are the other way round
   (-427.8 degrees and 0.0014 mV).
   On this circuit the ringing bench therefore holds the stability verdict,
   and the margin script needs the number of right-half-plane poles in each
   probe's open loop before its figure can be trusted. The case is kept as
   the listed miss loop_margins_pass_unstable_open_loop.

Gain above 1 at 1 GHz
   With CL 0 and loads of 1.5 mA and more, the capacitor from VOUT to
   GATE_MASTER and the master form a local loop whose gain on the pass probe
   stays near +5 dB with almost no phase shift up to 1 GHz, so the probe
   never crosses 0 dB. The first release took the margin from the phase at
   the top of the sweep. The models say nothing beyond 1 GHz, so such a
   probe now gives no margin, and the phase-margin rows fail at those
   points. In the sign-off run on commit f9eae75 that is 20 mA with CL 0 at
   every corner, and 1.5 to 10 mA with CL 0 in the handover sweep.

Compensation release
--------------------

The figures in this section come from ``signoff sim`` runs of single
benches on copies of the schematic netlists, each copy differing from the
release by the change named. Phase margins are the worse of the sense and
inner probes.

Wide single fingers carry too little current
   An sg13_lv_pmos drawn 40u wide in one finger conducted about as much as an
   8u device at the same bias, so a keep source sized that way lost to the
   pull-down leakage. Every device wider than 10u is drawn in fingers of at
   most 10u (the ATPS threshold source 14u in two, the keep source 40u in
   four).

Tian probes at the pass drains and at DRIVE
   With the outer loop closed, a Tian probe at the pass drains or at DRIVE
   reads an open loop with a right-half-plane pair at no load, formed by the
   loop from EA_OUT through Cm, VOUT and the divider, so the crossing count
   misreads it. The second probe is now a voltage injection at DRIVE with
   SENSE opened by a large inductor at AC. On the first release's netlists
   it flags the 0.5 mA, CL 0, 85 C point that oscillates (-63 degrees) and
   passes the no-load points that settle.

Master leakage at fast, 85 C with a 100:1 mirror
   With one input unit against I0, COMPARE idled at 75 to 120 mV at ff,
   85 C, and forty 3.75u pull-down units leaked 4 to 19 uA, more than the
   keep current. The master then carried the divider current and VOUT rose
   to 1.31 V. The fix was five input units with I0 five times larger, eight
   pull-down units of 3.75u/1u (60 times the COMPARE diode) and a 20 uA keep
   current (VOUT 0.9018 V at ff, 85 C, no load, both ranges and both CL).

A MIM capacitor on COMPARE stalls the load step
   The master path needs a slow COMPARE node for margin at 2 to 10 mA. With
   15 pF of cap_cmim, charged only by I0, the 0.1 to 10 mA step undershot by
   886 mV at slow, -20 C. Twelve NMOS gate capacitors (10u/10u) replace it.
   They are small in depletion and large once COMPARE reaches the mirror
   threshold, which gave 499 mV. COMPARE still climbed from 0.10 V at
   0.5 V/us while the slave saturated. One input unit fewer lets COMPARE idle
   higher, and the step then reads 75.6 mV. With three input units the master
   leaks at idle, and the load-step deck prints no figure at five of six
   points (97.8 to 138.8 mV of ripple).

Boost capacitor against the load step
   The 3 pF capacitor on the boost node held RANGE=0 stable from 1 to 2 mA,
   but it made the load step undershoot by 747 mV at typical, -20 C. Without
   it RANGE=0 read 17.7 to 34 degrees from 1 to 2 mA. A single 100 um2 NMOS
   gate capacitor in its place still gave 522 mV. The capacitor is now
   switched to VSS by its bottom plate at RANGE=0 only. A first version that
   switched the top plate, with a device grounding the plate at RANGE=1,
   ended a load-step transient with a time step too small at typical, 85 C.

Tracking diode width
   With the 0.48u load-tracking diode, RANGE=1 read 43.7 degrees at 0.25 mA,
   CL 0, fast, 85 C. At 0.6u the worst of 216 points over every corner is
   45.2 degrees (slow, -20 C, 0.5 mA, 100 pF). Raising the push-pull
   reference to 10u instead cost the load step (448 mV at slow, -20 C), and
   raising Cm to 9.5 pF left that point at 43.4 degrees.

Floating input sources while disabled
   With EN low, the push-pull tail switch left the input devices' sources
   floating. Current from the UP diode reached BOOST through the input
   devices, the boost mirror pulled GATE_SLAVE down, and VOUT rose to
   1.318 V before EN rose and after it fell, at every corner. A device now
   grounds the sources while EN is low, and start-up and shutdown peak at
   0.925 and 0.902 V.

Cm kick at enable
   With OUT held at VIN while disabled, the error amplifier's output fell by
   about 0.8 V at enable and Cm pulled an unloaded rail to -0.145 V at fast,
   -20 C. OUT is now tied to the mirror node while EN is low, so it rests
   near its working level, and startup_floor reads -0.9 mV at worst. The
   weak pull-up then carries about 1 uA into the mirror while disabled.

Handover spread
   The ATPS compares an NMOS input's gate voltage with I0, and the slave's
   threshold and the input's move the trip the same way over process. Three
   attempts over every corner read 0.228 to 1.25 mA (five input units, 15 pF
   MIM on COMPARE), 0.228 to 0.84 mA (a fast branch into COMPARE, dropped
   because it leaked or cost 20 mA at slow, -20 C) and 0.058 to 0.48 mA (the release, four input
   units). The row stays open. A current-mode comparison against a PMOS
   replica of the slave would take the process out of the trip.

Parameters appended by signoff
   signoff appends its ``.param`` lines after the deck's own, so a copy of a
   run deck edited by hand must keep that tail for the corner's supply and
   load to hold.

Pass pair near triode at slow, 85 C
   The budget keeps the pass pair 50 mV out of triode at 10 mA, slow,
   85 C, 1.15 V. An operating point of the psr deck at that point, with
   PSP's saturation voltage read per device, gives the slave 250.1 mV from
   drain to source against 214.5 mV (35.6 mV out of triode, 0.41 mA) and
   each master unit 250.1 mV against 279.0 mV (28.9 mV into triode,
   2.40 mA of 9.6 mA). With six master units the master reads 244.2 mV and
   with eight 224.6 mV, still under 50 mV out, because the saturation
   voltage falls slowly in moderate inversion at 85 C. The psr row reads
   -31.8 dB there. The budget stays open; the master's width is set again
   with the drawn core, where its gate capacitance and mirror are drawn
   together.

Load step stops at slow, 85 C
   At slow, 85 C, 1.15 V the load-step deck stopped with 'Timestep too
   small' at the 35 us breakpoint, where the kick ends and the load starts
   to fall, with the 50 ps bound on; the passive crossing at 85 C stopped
   the same way. Run by hand on that deck, the same circuit ran to the end
   without the step bound (102.2 and 52.3 mV) or with a relative tolerance
   of 1e-3 (99.9 and 44.1 mV); 100 Newton iterations a time point instead of 10
   did not help. The deck now sets rshunt=1e12, 1 pS from every node to
   ground, and reads 102.1 and 52.1 mV. The circuit is not changed.

Corner crossings
   ``make crossings`` was run once on commit ffd4797 (schematic, four
   cores), with the load-step deck's shunt in. Every row it reads was met.
   Slow and cold at 1.32 V: phase_margin_full 50.7 degrees,
   phase_margin_economy 50.3 and phase_margin_handover 49.1 (2 mA, 100 pF),
   start-up floor -0.2 mV and peak 0.911 V. Fast and hot at 1.15 V: 60.9,
   62.1 and 56.5 degrees, start-up floor +128 mV and peak 0.926 V. With the
   fast transistors and the worst-case passives the lowest margin was
   51.3 degrees (RANGE=0, no load, CL 0, -20 C) and the load step 108.2
   and 63.9 mV; with the slow transistors and the best-case passives 47.0
   degrees (RANGE=1, 1 mA, 100 pF, 27 C) and 91.4 and 35.1 mV. VOUT stayed
   within 0.8986 to 0.9015 V and no start-up fell below -2.2 mV or rose
   above 0.927 V. The crossings ran no noise, PSR or mismatch benches.

Drawn core release
------------------

The core (error amplifier, push-pull stage, ATPS, Cm and Cmaster) is drawn in
Magic by layout/didcot_core.tcl and the three block scripts it sources. The
figures in this section name their netlist. Extracted figures come from the
core that ``signoff`` extracts from build/layout/didcot_core.gds
(capacitance only), with the bias and the pass cell still simulated from
their schematics. Schematic figures come from the same configuration with
the core's layout key removed.

The kit's guard ring fills the pSD hole
   Kit MOS cells drawn with ``guard 1`` passed DRC alone, but with any metal
   of the parent over them Magic wrote a pSD shape that covered the whole
   ring, NMOS channel included (pSD.i and pSD.j). Devices are now drawn with
   ``guard 0`` and the block scripts draw their own tie strips and n-wells.

Via pads under the minimum area
   A lone 0.36 um pad (0.13 um2) in a via stack is under the 0.144 um2 of
   metal2 to metal4. The shared ``stack`` procedure stretches
   the middle pads to 0.44 um.

A MIM plate is at most 30 um
   The kit's cap_cmim generator stops at 30 um. Cm is drawn as eight
   24.3 um units, Cmaster as four 18.1 um units and the boost capacitor as
   four 22.2 um units, and the schematics give the same units with m.

Wiring at GATE_SLAVE
   The first placement ran every net along the channel in one metal3 track
   across the whole core, with GATE_SLAVE between DRIVE and GATE_MASTER.
   Extracted, GATE_SLAVE carried 44 fF, 10 fF of it to DRIVE across the
   push-pull stage, and phase_margin_full at typical fell from 53.6 to
   49.0 deg (inner probe, 0 mA, CL 0, -20 C). Removing GATE_SLAVE's wiring
   alone from the extracted netlist gave 57.0 deg. The push-pull stage is
   now mirrored so its output sits at the core's left edge, each track runs
   only from its pin to its farthest drop, and VSS lies between GATE_SLAVE
   and DRIVE. GATE_SLAVE then carried 20 fF and the margin read 52.5 deg.

Reference of the push-pull stage in units
   The schematic drew XMREF as one 8u finger, the layout as four 2u
   fingers matched to the 2u diode. Extracted, load_step_undershoot at
   typical, -20 C rose from 102 to 176 mV, and the extracted core with the
   schematic's push-pull devices put back read 101.8 mV. Swapping one group
   of devices at a time showed that the reference alone moved it. The wide
   finger conducts less per micron (see Wide single fingers carry too little
   current), so the schematic's ratio was below 4. The undershoot hangs on
   that ratio: four units of 1.7, 1.8, 1.9 and 2.0 um gave 70, 84, 155 and
   176 mV, three 2u units left a 7.4 mV ripple after the step, and 3.5:1
   (seven 2u units against two) left an 82 mV limit cycle after the step
   back to 0.1 mA at slow, -20 C. The schematic now has four 2u units, as
   drawn, which met the row at every corner on the schematic (175.6 mV at
   typical, -20 C, with Cm still at 8.1 pF).

Late ringing with 8.1 pF
   With the reference in four units, ringing_full at fast, 85 C, no load,
   100 pF read 2.015 mV on the schematic and 2.136 mV extracted, against
   1.998 mV before. The window sees the tail of the loop's own settling after
   a 5 mV overshoot, not an oscillation. Removing all wiring from the
   extracted netlist gave 1.980 mV, removing one Cm unit 1.929 mV. Cm is now
   7.2 pF in eight units. The worst extracted phase margin then read
   47.7 deg (slow, RANGE=1, 0.5 mA, 100 pF, -20 C) against 47.6 deg with
   nine units.

Substrate ties for the layout faults
   A planted fault must remove one tie and leave an N+ area more than 20 um
   from every tie. The error amplifier's NMOS row has one tie, but its
   switches sat within 14 um of the ATPS's ties. The amplifier is now
   mirrored so its NMOS row faces the push-pull stage's capacitors, and with
   the tie removed three N+ areas fail LU.b. The middle tie of the ATPS gate
   capacitors carries a 0.4 um metal1 rail 0.31 um from the first row's gate
   strap, which the other fault narrows to 0.2 um (M1.e).

The amplifier's tail in the extracted core
   The output-voltage deck prints the amplifier's tail voltage, which it read
   as xdut.xbody.xcore.xea.tail. The extracted core is flat and names that
   net xea_tail, so every output_voltage run stopped on an unknown vector.
   The deck now reads xcore.xea_tail, and the stand-ins of its test cases
   give the tail at that flat name; the first CI run after the change failed
   three of those cases until they did.

Schematic and extracted phase margins
   The table gives every phase-margin point of the release. The extracted
   column comes from ``signoff run signoff/didcot_rail.toml -j 6`` on the
   release's circuit (Cm in eight units, the reference in four). The
   schematic column comes from ``signoff sim`` of loop_gain at each corner
   on the same circuit with the core's layout key removed. At slow, three
   handover points at 10 mA stopped with "Transient op failed, timestep too
   small" in that schematic run, so signoff recorded no value for the
   handover row at slow there; the extracted run has every value. Over the
   points with both figures the extraction moves the margin by -3.0 to
   +0.8 deg; it costs 2.3 deg at the typical worst point and 2.4 deg at the
   fast one, and gains 0.2 deg at the slow one.

   Signoff reports 747.7 fF of wiring capacitance in the extracted core
   (didcot_core.wiring_fF, ``signoff run signoff/didcot_core.toml``). The
   largest parts are 166 fF between COMPARE and VSS along the ATPS gate
   capacitors, 68 fF between VOUT and VSS under the capacitor plates, and
   124 fF on the amplifier's tail. GATE_SLAVE carries 20 fF, GATE_MASTER
   46 fF and EA_OUT 95 fF.

.. list-table:: Phase margin, schematic and extracted core (deg)
   :header-rows: 1

   * - Row
     - Point
     - Schematic
     - Extracted
   * - full
     - typical CL 0 0 mA RANGE=1 -20 C
     - 55.1
     - 52.8
   * - full
     - typical CL 0 0 mA RANGE=1 85 C
     - 70.2
     - 68.7
   * - full
     - typical CL 0 0.5 mA RANGE=1 -20 C
     - 92.1
     - 91.6
   * - full
     - typical CL 0 0.5 mA RANGE=1 85 C
     - 90.2
     - 89.6
   * - full
     - typical CL 0 20 mA RANGE=1 -20 C
     - 82.5
     - 81.9
   * - full
     - typical CL 0 20 mA RANGE=1 85 C
     - 81.4
     - 80.7
   * - full
     - typical CL 100 pF 0 mA RANGE=1 -20 C
     - 77.5
     - 76.3
   * - full
     - typical CL 100 pF 0 mA RANGE=1 85 C
     - 69.2
     - 68.3
   * - full
     - typical CL 100 pF 0.5 mA RANGE=1 -20 C
     - 57.2
     - 57.5
   * - full
     - typical CL 100 pF 0.5 mA RANGE=1 85 C
     - 89.3
     - 88.6
   * - full
     - typical CL 100 pF 20 mA RANGE=1 -20 C
     - 82.2
     - 81.7
   * - full
     - typical CL 100 pF 20 mA RANGE=1 85 C
     - 81.1
     - 80.4
   * - full
     - slow CL 0 0 mA RANGE=1 -20 C
     - 57.3
     - 55.2
   * - full
     - slow CL 0 0 mA RANGE=1 85 C
     - 69.7
     - 68.0
   * - full
     - slow CL 0 0.5 mA RANGE=1 -20 C
     - 68.3
     - 68.5
   * - full
     - slow CL 0 0.5 mA RANGE=1 85 C
     - 81.8
     - 82.4
   * - full
     - slow CL 0 20 mA RANGE=1 -20 C
     - 77.9
     - 77.4
   * - full
     - slow CL 0 20 mA RANGE=1 85 C
     - 76.8
     - 76.2
   * - full
     - slow CL 100 pF 0 mA RANGE=1 -20 C
     - 77.8
     - 76.7
   * - full
     - slow CL 100 pF 0 mA RANGE=1 85 C
     - 73.4
     - 72.6
   * - full
     - slow CL 100 pF 0.5 mA RANGE=1 -20 C
     - 47.5
     - 47.7
   * - full
     - slow CL 100 pF 0.5 mA RANGE=1 85 C
     - 50.2
     - 50.5
   * - full
     - slow CL 100 pF 20 mA RANGE=1 -20 C
     - 77.7
     - 77.2
   * - full
     - slow CL 100 pF 20 mA RANGE=1 85 C
     - 76.6
     - 76.0
   * - full
     - fast CL 0 0 mA RANGE=1 -20 C
     - 53.4
     - 51.0
   * - full
     - fast CL 0 0 mA RANGE=1 85 C
     - 78.0
     - 77.1
   * - full
     - fast CL 0 0.5 mA RANGE=1 -20 C
     - 79.6
     - 77.9
   * - full
     - fast CL 0 0.5 mA RANGE=1 85 C
     - 56.8
     - 57.6
   * - full
     - fast CL 0 20 mA RANGE=1 -20 C
     - 65.2
     - 64.0
   * - full
     - fast CL 0 20 mA RANGE=1 85 C
     - 78.8
     - 77.0
   * - full
     - fast CL 100 pF 0 mA RANGE=1 -20 C
     - 77.3
     - 76.4
   * - full
     - fast CL 100 pF 0 mA RANGE=1 85 C
     - 57.0
     - 56.1
   * - full
     - fast CL 100 pF 0.5 mA RANGE=1 -20 C
     - 89.7
     - 89.0
   * - full
     - fast CL 100 pF 0.5 mA RANGE=1 85 C
     - 78.1
     - 77.5
   * - full
     - fast CL 100 pF 20 mA RANGE=1 -20 C
     - 62.3
     - 60.0
   * - full
     - fast CL 100 pF 20 mA RANGE=1 85 C
     - 75.2
     - 72.2
   * - economy
     - typical CL 0 0 mA RANGE=0 -20 C
     - 54.8
     - 52.6
   * - economy
     - typical CL 0 0 mA RANGE=0 85 C
     - 71.7
     - 70.1
   * - economy
     - typical CL 0 2 mA RANGE=0 -20 C
     - 85.4
     - 84.8
   * - economy
     - typical CL 0 2 mA RANGE=0 85 C
     - 83.1
     - 82.4
   * - economy
     - typical CL 100 pF 0 mA RANGE=0 -20 C
     - 77.4
     - 76.2
   * - economy
     - typical CL 100 pF 0 mA RANGE=0 85 C
     - 68.9
     - 68.1
   * - economy
     - typical CL 100 pF 2 mA RANGE=0 -20 C
     - 83.4
     - 82.8
   * - economy
     - typical CL 100 pF 2 mA RANGE=0 85 C
     - 80.6
     - 79.9
   * - economy
     - slow CL 0 0 mA RANGE=0 -20 C
     - 57.1
     - 55.0
   * - economy
     - slow CL 0 0 mA RANGE=0 85 C
     - 70.0
     - 68.4
   * - economy
     - slow CL 0 2 mA RANGE=0 -20 C
     - 81.2
     - 80.8
   * - economy
     - slow CL 0 2 mA RANGE=0 85 C
     - 79.9
     - 79.4
   * - economy
     - slow CL 100 pF 0 mA RANGE=0 -20 C
     - 77.8
     - 76.7
   * - economy
     - slow CL 100 pF 0 mA RANGE=0 85 C
     - 73.3
     - 72.5
   * - economy
     - slow CL 100 pF 2 mA RANGE=0 -20 C
     - 79.5
     - 79.1
   * - economy
     - slow CL 100 pF 2 mA RANGE=0 85 C
     - 78.2
     - 77.7
   * - economy
     - fast CL 0 0 mA RANGE=0 -20 C
     - 53.0
     - 50.6
   * - economy
     - fast CL 0 0 mA RANGE=0 85 C
     - 79.1
     - 78.2
   * - economy
     - fast CL 0 2 mA RANGE=0 -20 C
     - 84.2
     - 83.7
   * - economy
     - fast CL 0 2 mA RANGE=0 85 C
     - 86.5
     - 86.1
   * - economy
     - fast CL 100 pF 0 mA RANGE=0 -20 C
     - 77.3
     - 76.3
   * - economy
     - fast CL 100 pF 0 mA RANGE=0 85 C
     - 58.2
     - 57.3
   * - economy
     - fast CL 100 pF 2 mA RANGE=0 -20 C
     - 78.2
     - 78.2
   * - economy
     - fast CL 100 pF 2 mA RANGE=0 85 C
     - 83.5
     - 82.7
   * - handover
     - typical CL 0 0.25 mA RANGE=1
     - 65.7
     - 64.1
   * - handover
     - typical CL 0 1 mA RANGE=1
     - 71.4
     - 71.6
   * - handover
     - typical CL 0 1.5 mA RANGE=1
     - 66.4
     - 66.5
   * - handover
     - typical CL 0 2 mA RANGE=1
     - 64.8
     - 64.9
   * - handover
     - typical CL 0 5 mA RANGE=1
     - 67.1
     - 67.2
   * - handover
     - typical CL 0 10 mA RANGE=1
     - 81.0
     - 80.6
   * - handover
     - typical CL 30 pF 0.25 mA RANGE=1
     - 75.8
     - 74.7
   * - handover
     - typical CL 30 pF 1 mA RANGE=1
     - 63.7
     - 63.9
   * - handover
     - typical CL 30 pF 1.5 mA RANGE=1
     - 60.6
     - 60.7
   * - handover
     - typical CL 30 pF 2 mA RANGE=1
     - 59.8
     - 59.9
   * - handover
     - typical CL 30 pF 5 mA RANGE=1
     - 63.3
     - 63.4
   * - handover
     - typical CL 30 pF 10 mA RANGE=1
     - 77.7
     - 77.3
   * - handover
     - typical CL 100 pF 0.25 mA RANGE=1
     - 84.0
     - 83.5
   * - handover
     - typical CL 100 pF 1 mA RANGE=1
     - 51.7
     - 51.9
   * - handover
     - typical CL 100 pF 1.5 mA RANGE=1
     - 51.1
     - 51.2
   * - handover
     - typical CL 100 pF 2 mA RANGE=1
     - 51.5
     - 51.6
   * - handover
     - typical CL 100 pF 5 mA RANGE=1
     - 56.6
     - 56.7
   * - handover
     - typical CL 100 pF 10 mA RANGE=1
     - 71.5
     - 71.1
   * - handover
     - slow CL 0 0.25 mA RANGE=1
     - none recorded
     - 92.5
   * - handover
     - slow CL 0 1 mA RANGE=1
     - none recorded
     - 60.9
   * - handover
     - slow CL 0 1.5 mA RANGE=1
     - none recorded
     - 59.6
   * - handover
     - slow CL 0 2 mA RANGE=1
     - none recorded
     - 59.7
   * - handover
     - slow CL 0 5 mA RANGE=1
     - none recorded
     - 68.0
   * - handover
     - slow CL 0 10 mA RANGE=1
     - none recorded
     - 76.1
   * - handover
     - slow CL 30 pF 0.25 mA RANGE=1
     - none recorded
     - 86.4
   * - handover
     - slow CL 30 pF 1 mA RANGE=1
     - none recorded
     - 55.6
   * - handover
     - slow CL 30 pF 1.5 mA RANGE=1
     - none recorded
     - 55.2
   * - handover
     - slow CL 30 pF 2 mA RANGE=1
     - none recorded
     - 55.7
   * - handover
     - slow CL 30 pF 5 mA RANGE=1
     - none recorded
     - 64.6
   * - handover
     - slow CL 30 pF 10 mA RANGE=1
     - none recorded
     - 73.4
   * - handover
     - slow CL 100 pF 0.25 mA RANGE=1
     - none recorded
     - 55.2
   * - handover
     - slow CL 100 pF 1 mA RANGE=1
     - none recorded
     - 47.1
   * - handover
     - slow CL 100 pF 1.5 mA RANGE=1
     - none recorded
     - 47.8
   * - handover
     - slow CL 100 pF 2 mA RANGE=1
     - none recorded
     - 48.8
   * - handover
     - slow CL 100 pF 5 mA RANGE=1
     - none recorded
     - 58.4
   * - handover
     - slow CL 100 pF 10 mA RANGE=1
     - none recorded
     - 68.2
   * - handover
     - fast CL 0 0.25 mA RANGE=1
     - 52.0
     - 52.0
   * - handover
     - fast CL 0 1 mA RANGE=1
     - 88.0
     - 87.3
   * - handover
     - fast CL 0 1.5 mA RANGE=1
     - 88.4
     - 87.8
   * - handover
     - fast CL 0 2 mA RANGE=1
     - 88.4
     - 87.8
   * - handover
     - fast CL 0 5 mA RANGE=1
     - 75.6
     - 73.6
   * - handover
     - fast CL 0 10 mA RANGE=1
     - 75.6
     - 73.0
   * - handover
     - fast CL 30 pF 0.25 mA RANGE=1
     - 63.8
     - 63.4
   * - handover
     - fast CL 30 pF 1 mA RANGE=1
     - 87.5
     - 86.8
   * - handover
     - fast CL 30 pF 1.5 mA RANGE=1
     - 88.0
     - 87.4
   * - handover
     - fast CL 30 pF 2 mA RANGE=1
     - 82.8
     - 81.4
   * - handover
     - fast CL 30 pF 5 mA RANGE=1
     - 71.7
     - 69.9
   * - handover
     - fast CL 30 pF 10 mA RANGE=1
     - 73.0
     - 70.4
   * - handover
     - fast CL 100 pF 0.25 mA RANGE=1
     - 75.8
     - 75.0
   * - handover
     - fast CL 100 pF 1 mA RANGE=1
     - 86.0
     - 85.3
   * - handover
     - fast CL 100 pF 1.5 mA RANGE=1
     - 76.7
     - 75.9
   * - handover
     - fast CL 100 pF 2 mA RANGE=1
     - 71.0
     - 70.1
   * - handover
     - fast CL 100 pF 5 mA RANGE=1
     - 65.1
     - 63.6
   * - handover
     - fast CL 100 pF 10 mA RANGE=1
     - 68.3
     - 65.9


Model release
-------------

The figures of this section come from ``signoff sim signoff/didcot_rail.toml
model`` at the corner named, on the extracted core with the bias and the pass
cell from their schematics, and from ngspice runs of the model alone.

One current slew for the pass pair
   The first model drove the pass current from the Miller node through one
   pole and one slew in amperes per second. Its undershoot at typical moved
   from 700 to 65 mV as that slew went from 1e4 to 3e4 A/s, because the load
   ramps at 9.9e3 A/s and a fixed current slew either keeps up or does not.
   The transistors' current slew is the gate's slew times the pass device's
   transconductance, which grows with the current. The model now slews the
   two source-gate voltages and turns them into current by a square law,
   and with the gate slews of the gate-driver testbench it gives 104.4 mV
   against the transistors' 101.8 mV at typical.

Master conducting at rest
   A straight line through the master's source-gate voltage against DRIVE
   put the master's target at 0.34 V at the light level, next to its 0.37 V
   threshold, so the model's master helped from the first nanosecond and the
   undershoot came out at 35 to 42 mV for slave slews of 1 to 8 V/us,
   against 102 mV. In the static map the master's gate jumps from VIN to
   0.5 V below it within 10 mV of DRIVE. The model now holds the master's target at zero above the handover level,
   where the map crosses the threshold, and fits the line only below it.

Supply coupling of either sign
   At slow the model with no supply coupling already passed more ripple than
   the transistors (-33.65 dB at 100 kHz), through the pass pair's Early
   voltage of 0.83 V. The fitted coupling is now the smaller of the two
   roots of either sign, which is -1.4 mS there.

Gate pole read on the print grid
   The slave's gate pole came out at 13.84 MHz at all three corners, because
   the 63 % time was taken at the first printed point past it on a 1 ns
   grid. The step times are now interpolated between points (14.8 MHz at
   typical and slow, 13.9 MHz at fast).

A planted fault that stops the bench
   The first fault planted for the model drew the bias sink of the push-pull
   stage 64 um long instead of 16 um. The stage then could not pull
   GATE_SLAVE down against the tracking diode, the master carried the light
   load alone, and the model bench stopped on a slave gate that did not move,
   which counts as a crash and not a catch. At 32 um the transistors' load
   step rang at 199 mV peak to peak and the model's at 62 mV, so neither gave
   an undershoot. The fault that is kept draws Cm with four units instead of
   eight. Both the macro and the model keep working, and the model's
   unity-gain frequency moves from 0.92 to 1.95 MHz at typical (on a patched
   copy), outside the project row model_unity_gain.

Damping release
---------------

The figures of this section come from ``signoff sim`` and ``signoff run``
runs of signoff/didcot_rail.toml on the extracted core with the bias and the
pass cell from their schematics, unless a note says otherwise. What-if runs
edit a copy of the extracted netlist of one run folder and rerun its deck in
ngspice; they are named as such. The final circuit's figures come from
``signoff run signoff/didcot_rail.toml -j 8`` on commit 0080513.

Margins at one break miss the 3 MHz pair
   On the drawn core, phase_margin_full was met at 47.7 degrees (inner probe,
   slow, -20 C, 0.5 mA, 100 pF) while a 1 uA load step there rang at 3.0 MHz
   with a damping ratio of 0.23. A numpy vector fit, used outside the project
   while the Tcl fit was written, gave the same pair (3.088 MHz, 0.226) from
   -T/(1 + T) of the sense probe, and scripts/damping_fit.tcl later gave
   3.088 MHz and 0.2265 on the same file. The loop-gain bench now writes the
   closed-loop transfer from SENSE to VOUT of the sense probe's voltage run,
   and the phase margin is the worst of both probes and the margin of the
   second-order loop with the damping of the least-damped fitted pair.

Fit orders above the data's own
   Fitted at order 14 on a transfer with six poles, the first fit let the
   spare poles run off towards 1e17 to 1e35 Hz and missed by 50 to 90 %. A
   ridge of 1e-12 in every least-squares solve holds them; 1e-9 was too strong
   and left a 3 to 5 % miss on a loop that falls 100 dB a decade. A fit that
   misses by more than 0.5 % rms is left out, and with fewer than two orders
   left the script gives no figure. Across the 148 loop_gain files of the
   earlier runs no unconfirmed pair that carried 1 % lay below a damping of
   0.81, and the script refuses a result where one lies below 0.707 and below
   the chosen pair.

A loop-gain file with nan was read
   Once loop_gain.txt had nine columns, the garbled-file test with a nan
   field was read as numbers, because Tcl's ``string is double`` accepts NaN
   and the old test had only failed on its column count. The reader now
   refuses a field that is not finite, as the fit does with its samples.

The capacitor on GATE_MASTER sets the 3 MHz pair
   With the 2 pF from VOUT to GATE_MASTER removed and Cm raised to twelve
   units (10.8 pF), the pair at slow, -20 C, 0.5 mA, 100 pF moved to 5.2 MHz
   with a damping ratio of 0.52, and every phase-margin row was met with the
   new figure at every corner in the run on commit c08fc1d. That run failed
   three rows that the drawn core release had met: ringing_full at 2.314 mV
   and ringing_economy at 2.148 mV (fast, 85 C, no load, 100 pF), and
   model_unity_gain at 0.445 MHz (slow, -20 C). The late window of the
   ringing rows sees VOUT recover from a 7 mV overshoot at no load, and the
   slower loop stretches that tail. What-if runs with fewer Cm units gave:

   .. list-table::
      :header-rows: 1

      * - Cm units
        - Unity gain, slow, 0.1 mA
        - Least damping, 0.25 to 2 mA, 100 pF
        - Ringing, fast, 85 C, no load
      * - 12 (10.8 pF)
        - 0.445 MHz
        - 0.474
        - 2.314 mV (RANGE=1)
      * - 10 (9.0 pF)
        - 0.536 MHz
        - 0.455
        - 2.199 mV (RANGE=1), 1.964 mV (RANGE=0)
      * - 9 (8.1 pF)
        - 0.598 MHz
        - 0.442
        - not run
      * - 8 (7.2 pF)
        - 0.676 MHz
        - 0.425
        - 1.849 mV worst over all 60 points

   Cm is back at eight units, the most that holds both rows, and the
   capacitor on GATE_MASTER stays out. The final run reads a least damping
   ratio of 0.426 (4.63 MHz, slow, 85 C, 0.5 mA, 100 pF), 45.5 degrees, and
   no point below 0.42. The architecture's design targets (0.55 at typical,
   0.48 elsewhere) are missed at 11 points. At slow and fast they are the
   points at 0.25 and 0.5 mA with 100 pF at slow (0.426 to 0.476, 4.5 to
   5.2 MHz), the two points with no load and CL 0 at fast, -20 C (0.454 and
   0.459 at 15 MHz) and fast, -20 C, 20 mA, 100 pF (0.463 at 22.7 MHz). At
   typical they are no load with CL 0 at -20 C (0.480 and 0.485 at 12.4 MHz)
   and 0.5 to 1.5 mA with 100 pF (0.486 to 0.547). The no-load pair at 12 to
   16 MHz barely moved with Cm in the what-if runs. signoff/pending lists the
   targets as damping_target.

Transient check of the fit
   A 1 uA load step with a 1 ns edge, gear, reltol 1e-5 and a 50 ps maximum
   step was run once in ngspice on the loop_gain netlists of the final run's
   two worst points and, on the 10.8 pF circuit, at two no-load points and
   one full-load point. The pole pairs of VOUT's step response were taken
   with a matrix-pencil fit at orders 4, 6 and 8 (numpy, outside the
   project).

   .. list-table::
      :header-rows: 1

      * - Point
        - Fit of the AC run
        - Step transient
      * - slow, RANGE=1, 0.5 mA, 100 pF, 85 C (final)
        - 0.426 at 4.63 MHz
        - 0.421 to 0.426 at 4.63 to 4.70 MHz
      * - slow, RANGE=1, 0.25 mA, 100 pF, -20 C (final)
        - 0.428 at 4.49 MHz
        - 0.425 to 0.428 at 4.50 to 4.59 MHz
      * - fast, RANGE=1, 20 mA, 100 pF, -20 C (10.8 pF)
        - 0.456 at 23.1 MHz
        - 0.456 to 0.457 at 23.0 to 23.1 MHz
      * - fast, RANGE=0, 0 mA, CL 0, -20 C (10.8 pF)
        - 0.447 at 15.6 MHz
        - 0.432 to 0.434 at 16.0 to 16.5 MHz
      * - fast, RANGE=1, 0 mA, CL 0, -20 C (10.8 pF)
        - 0.451 at 15.6 MHz
        - 0.437 to 0.438 at 15.9 to 16.4 MHz

   The 10.8 pF fits in this table come from the numpy fit, the final ones
   from the loop_gain post script.

The model's slave line missed its rest point
   With Cm at 10.8 pF the model's undershoot at slow read 191.1 mV against
   the transistors' 145.6 mV, 31.2 % and over the 25 % row. The least-squares
   line through the slave's source-gate voltage against DRIVE passed 55 mV
   above the slave's voltage at the rest point, so the model rested DRIVE
   36 mV above the transistors' level, and the master started that much
   later. The line now passes through the rest point and is fitted for its
   slope alone, and the error fell to 2.2 % there (0.5 % typical, 10.3 %
   fast). On the final circuit the row reads 1.4 % typical, 9.8 % slow and
   16.3 % fast (65.0 mV against 77.6 mV), against 2.6, 7.0 and 7.5 % in the
   model release.

The load step's cliff at the push-pull reference ratio
   The undershoot hangs on whether DRIVE rests above or below the ATPS's trip
   at 0.1 mA. Below it the master's diode already carries current and the
   master answers in tens of nanoseconds. Above it the input units pull
   COMPARE to VSS, and the step must charge the twelve gate capacitors back
   to the diode's threshold before the master conducts. The reference ratio
   moves DRIVE's rest by a few mV and crosses the trip at slow, -20 C. The
   sweep below scales the four reference units of the final run's extracted
   netlists (undershoot, overshoot and settled ripple in mV, CL 100 pF,
   RANGE=1). A ripple above 2 mV is a limit cycle, and the deck then prints
   no undershoot.

   .. list-table::
      :header-rows: 1

      * - Ratio
        - typical, -20 C
        - typical, 85 C
        - slow, -20 C
        - slow, 85 C
        - fast, -20 C
        - fast, 85 C
      * - 0.70
        - ripple 24.1
        - 56 / 33
        - ripple 92.8
        - ripple 26.7
        - 40 / 17
        - 50 / 37
      * - 0.75
        - 55 / 28
        - 62 / 33
        - ripple 51.6
        - 75 / 45
        - 64 / 16
        - 59 / 40
      * - 0.80
        - 58 / 24
        - 81 / 33
        - 79 / 46
        - 77 / 37
        - 67 / 16
        - 64 / 39
      * - 0.85
        - 68 / 24
        - 86 / 34
        - 81 / 35
        - 85 / 37
        - 70 / 18
        - 68 / 34
      * - 0.90
        - 100 / 24
        - 91 / 35
        - 84 / 34
        - 112 / 37
        - 73 / 17
        - 71 / 30
      * - 0.95
        - 108 / 25
        - 95 / 33
        - 88 / 35
        - 118 / 38
        - 76 / 16
        - 75 / 29
      * - 1.00
        - 122 / 25
        - 100 / 29
        - 143 / 35
        - 124 / 38
        - 78 / 16
        - 78 / 30
      * - 1.05
        - 131 / 26
        - 104 / 28
        - 276 / 35
        - 128 / 39
        - 81 / 16
        - 81 / 33
      * - 1.10
        - 138 / 25
        - 108 / 28
        - 436 / 35
        - 133 / 37
        - 84 / 17
        - 83 / 36
      * - 1.15
        - 143 / 22
        - 112 / 30
        - 479 / 36
        - 138 / 34
        - 85 / 19
        - 86 / 40
      * - 1.20
        - 148 / 21
        - 116 / 32
        - 504 / 36
        - 143 / 32
        - 88 / 22
        - 88 / 45

   At slow, -20 C the ratio may lie between 0.80 and about 1.02, a span of
   1.28, while 15 % either way needs 1.35. The mismatch row reads 242.9 mV at
   sample 13 (typical, -20 C) and 53.6 to 191.1 mV at the other 29 samples.
   Three attempts were made on the 10.8 pF circuit with what-if runs:

   * Fewer COMPARE capacitors. With six of the twelve, the load step at slow,
     -20 C read 51, 137 and 158 mV at ratios of 0.85, 1.00 and 1.15, and every
     corner stayed under 158 mV at 0.85 and 1.15. The master path's pair at
     typical, -20 C, 0.5 mA, 100 pF then fell to a damping ratio of 0.308
     (34.1 degrees). Eight gave 185 mV at 1.15 and a least damping of 0.338,
     ten a least damping of 0.410 (44.0 degrees at slow, 0.25 mA, 100 pF).
   * A weaker keep current on GATE_MASTER. At a tenth of it the step read 177
     and 118 mV at 1.15 and 0.85 at slow, -20 C, and most pairs from 0.25 to
     2 mA rose to 0.72 to 0.97, but at fast, 85 C, 0.25 and 0.5 mA with 100
     pF the master's onset pair fell to 0.036 and 0.090.
   * Another nominal ratio. The window at slow, -20 C is narrower than the
     30 % span, so no nominal value holds both ends.

   Each attempt trades the cliff against the onset pair of the master path
   (COMPARE and GATE_MASTER poles, with the master mirror near 100). The
   reference ratio stays at four units, load_step_reference_ratio and the
   mismatch row stay in signoff/pending, and the ATPS that compares the
   slave's own current with I0, with a smaller master mirror, is where the
   cliff is to be removed.

Miller capacitor fault
   The planted fault draws Cm with four units instead of eight. With the
   capacitor on GATE_MASTER gone, the least damping at typical, -20 C, 0.5
   mA, 100 pF falls to a margin of 38.1 degrees in the patched copy, so the
   fault is now aimed at phase_margin_full, which a loop-gain run at one
   corner judges, rather than at the model bench.

Event release
-------------

This release adds a ramp at the RANGE edges to the ATPS and a clamp on
EA_OUT with a READY latch to the error amplifier, both drawn. The figures
below are from ``signoff sim`` runs of single benches on the extracted
core of each part alone, with the bias and the pass cell from their
schematics. In the release run of the two together (``signoff run
signoff/didcot_rail.toml -j 8`` on commit 56073b1) every enable_cycle point
was met (at most 0.9219 V after EN rose), range_change settled within
7.98 mV and kept the band except at slow, -20 C (53.6 mV at 2 mA, 100 pF),
ringing_full read 1.813 mV at worst, and iq_economy 36.39 uA. The rows that
the damping release met stayed met.

RANGE ramp
   RAMP, a node with a 30u/20u NMOS capacitor, drives MSINK, a 3.75u/16u
   sink on COMPARE that copies 7.5 times the current of the ramp diode
   MRAMPDIODE. When RANGE falls, a 1 uA copy of IBIAS charges RAMP into that
   diode, so the sink rises towards 7.5 uA, just above the 7 uA that
   MTHRESHOLD sources, and the master hands its current to the slave. A
   detector unit against 0.95 uA switches the ATPS off only once the diode
   carries 95 % of its final current, and RAMP is then held at VIN with
   every ramp current off. When RANGE rises, OFF falls at once and the sink
   starts from its largest current, so the master stays off until 0.5 uA
   and the diode discharge RAMP. At RANGE=1 a trickle of about 50 nA into a
   stop diode holds RAMP just below the sink's threshold, which removes
   about 1 us of dead time before a falling ramp. EN low still switches the
   ATPS off at once.

   .. list-table::
      :header-rows: 1

      * - After RANGE falls or rises
        - fast, -20 C
        - typical, -20 C
        - slow, -20 C
      * - sink at 3 uA after RANGE falls
        - 1.8 us
        - 2.3 us
        - 2.7 us
      * - master off after RANGE falls
        - not read
        - 3.7 us
        - 4.2 to 4.7 us
      * - ATPS off after RANGE falls
        - 5.2 us
        - 5.9 us
        - 6.7 us
      * - master back after RANGE rises
        - not read
        - 2.6 us
        - 2.1 to 3.1 us

   At RANGE=0 the ramp is not quite free of current. RAMP held at VIN
   leaks about 0.23 uA through the capacitor's gate oxide and 0.06 uA
   through the other gates on it, and iq_economy read 36.39 uA at typical
   against 36.13 uA before.

Linear ramps collapsed the rail
   A sink driven from a RAMP charged by a fixed current, with a tanh or an
   exponential current law, dropped VOUT by 240 to 840 mV at slow, -20 C.
   The master held its current while the loop lowered the ATPS input
   current and then let go within about 0.5 us once that current ran out,
   while the slave at RANGE=0 needs about 2 us to take the load there,
   limited by the push-pull stage's 3 pF boost capacitor. A narrow ramp
   diode (0.5u/16u), a final sink current only 7 % above I0 and the trickle
   into the stop diode spread the handover over the ramp.

Holding RAMP below VIN lost an operating point
   Holding RAMP one PMOS diode below VIN at RANGE=0 removed the gate
   leakage (iq_economy 36.18 uA), but the extracted core then had no
   operating point at slow, -20 C, no load, RANGE=0, and
   phase_margin_economy gave no figure there. RAMP is held at VIN again.

A short found by LVS
   The first drawing shorted DONE_B to the drain column of the stop diode.
   LVS of the core reported it, and DONE_B was rerouted.

The rising edge at slow, -20 C
   range_change_band still reads about 50 mV at slow, -20 C, 2 mA, mostly
   on the rising edge. Once the sink falls through its last 2 uA the master
   returns within about 0.5 us and VOUT overshoots by about 50 mV. Halving
   the discharge current brought that to 44.6 mV and raised the settling
   at 1 mA to 15.6 mV, so the 5 us settling window and the band pull the
   ramp's rate in opposite directions at that corner. This is the third
   recorded attempt at the band rows, after the ramp of the slave-sense
   ATPS and the event release without a ramp.

Enable clamp and READY
   While READY is low, an NMOS follower MCLAMP (four 4u/0.5u fingers) from
   VIN holds EA_OUT at one mirror gate-source voltage. Its gate comes from
   a replica follower standing on a mirror unit (MCUNIT), fed by MCREF, a
   0.3u/10u PMOS that works with the bias off. It sources only, and about
   100 uA at 0.25 V under the level. READY is cleared while EN is low, set
   after EN rises once a mirror unit reading EA_OUT (MRSENSE, through the
   switch MRPASS) outruns 10/16 of the reference current, and then held by
   MRHOLD until EN falls. The push-pull stage and the ATPS take READY as
   their EN, so both gates stay at VIN until it is set. The trip lies 40 mV
   under to 13 mV over the mirror level over the five corner and
   temperature pairs (error amplifier alone, schematic). With READY set
   nothing added carries current. The clamp is deliberately weaker than
   the current that Cm draws while VOUT is still falling, so READY waits
   until the rail has stopped falling and VOUT restarts from about 0 V.

A stronger clamp set READY too early
   With the follower four times wider, EA_OUT reached READY's window while
   VOUT was still falling, and the peak after EN rose to 0.947 V (fast,
   -20 C, 1 mA, 100 pF, schematic). The follower has four fingers again.

READY's sense gate on EA_OUT added ringing
   With the sense unit's gate wired straight to EA_OUT, ringing_full read
   1.8866 mV at fast, 85 C, no load, 100 pF. Removing the sense device from
   a copy of the extracted netlist gave 1.8484 mV, removing the clamp
   1.8845 mV. The gate now reaches EA_OUT through MRPASS, which opens once
   READY is set, and the point reads 1.8479 mV.

MRPASS driven from a sagging node
   MRPASS was first driven from PENDING, which sags before the inverter
   trips and opened the switch early. At slow, -20 C READY then set only
   with EA_OUT at 0.586 V. A separate inverter gives MRPASS a full-swing
   WAITING, and the trip there is 9 mV under the level.

A mismatch sample that limit-cycles
   With the clamp and READY alone, load_step over the 30 mismatch samples
   gave no figure at sample 22, which still swung 69 mV peak to peak in the
   last window after the step back to 0.1 mA. On a copy of that sample's
   deck with READY tied to EN and the clamp and MRPASS cut off EA_OUT, the
   device count unchanged, the swing was 78.5 mV, so the new parts do not
   cause it. Mismatch is drawn in netlist order from a fixed seed, so every
   added device gives the later devices other offsets, and this draw found
   the limit cycle at the low end of the push-pull reference ratio's
   window (load_step_reference_ratio in signoff/pending). With the ramp as
   well the draws change again and every sample settled. The window is as
   narrow as before, so a later change of device count can find such a
   sample again.

Operating points that need the transient fallback
   In the release run (commit 56073b1) the noise bench's operating point at
   slow, -20 C, RANGE=0, 1 mA (CL 0 and 100 pF) converged only after
   ngspice's gmin stepping failed and its transient operating point took
   over, and signoff noted that a node may float there. Those points printed
   their figures as the other points did, and no other bench needed the
   fallback. The READY latch and the RAMP hold are the two new parts with
   more than one state at RANGE=0, and no run isolated which one it is.

Light-load release
------------------

This release draws the push-pull stage's output mirrors and its reference
for matching. The what-if figures below come from ngspice runs outside CI on
copies of the extracted netlists (core from its layout, bias and pass cell
from their schematics) at typical, -20 C, RANGE=1, with the fixed-seed
mismatch models; the others from the release run named at the end.

The master carrying the no-load current
   At typical, -20 C, mismatch sample 152 of the fixed-seed sequence left
   the master carrying the no-load current, and VOUT held a limit cycle of
   114.3 mV peak to peak (63.1 mV from 0.9 V; light_load, ``signoff sim`` on
   commit 15a198e). The loop-gain
   bench at that sample's no-load point read a growing pair at 3.83 MHz
   (-43.7 degrees, what-if). Samples 1 to 30 met both light_load
   rows (at most 5.85 mV from 0.9 V and 0.458 mV of ripple). At the ATPS's
   trip the slave carries 80 times the difference between the push-pull
   stage's pull-down current, about 9.3 uA, and its pull-up current, about
   2.7 uA less, so each 1 % of error in the pull-down mirror's ratio moves
   the handover by about 7.4 uA. Sampling the mismatch of one device
   group at a time gave the pull-down mirror 0.139 mA of the handover's
   0.143 mA sigma (300 samples, mean 0.262 mA, 16 below 0.05 mA), the
   pull-up mirror 0.036 mA and every other group 0.018 mA or less.

   The pull-down units are now 1u/0.3u (0.5u/0.2u before) and the pull-up
   units 2u/0.2u (1u/0.2u). The wider mirrors move the stage's systematic
   offset, so the four reference units are drawn 1.9u/2u against the
   2u/2u diode (3.8 uA), which brings the nominal handover back. Over 100
   what-if samples the sigma was 0.091 mA with a mean of 0.238 mA, and
   over samples 1 to 152 the lowest handover was 0.009 mA (sample 66). A
   light_load transient on the lowest samples settled.

   Three other repairs were tried in what-if runs and left out. Longer
   pull-down units (1u/0.4u to 2u/0.8u, sigma 0.06 to 0.09 mA) raised the
   stage's gain at no load, and the fast, no-load, CL 0 margin fell to
   45.7 and 40.0 degrees. Shorter pull-up units against that gain (0.13 um)
   restored 58.5 degrees there but lost 1 to 3 degrees at slow, 0.25 and
   0.5 mA, 100 pF, and at 0.15 to 0.17 um the inner probe's gain stayed
   below 1 at slow, -20 C, RANGE=0, 2 mA, so that point had no figure. A
   larger I0 lets the master leak at fast, 85 C above about 7.35 uA with the
   20 uA keep current, and would need the ramp sink's 7.5 uA scaled with it.
   The handover cannot simply move up: at slow, -20 C the load-step
   undershoot reads 144, 174, 273 and 359 mV for a handover there of 0.130,
   0.139, 0.147 and 0.154 mA (what-if, nominal).

   In the release run (commit 93fc982) the four light_load rows were met.
   Over the 30 samples at -20 and 27 C VOUT ended within 5.77 mV of 0.9 V
   with at most 0.469 mV of ripple, and over samples 1 to 152 at -20 C, no
   load, CL 0 within 5.63 mV with at most 0.445 mV. Mismatch is drawn in
   netlist order, and the redrawn push-pull stage changed the order, so
   these samples are other chips than those of the event release. The
   spread is cut, not removed: with a sigma of 0.091 mA about 0.238 mA, a
   sample 2.6 sigma low reaches no load, and handover_mismatch stays open
   at 0.05 mA or less (sample 3, typical, -20 C) to 0.701 mA, 16 of 60
   outside. load_step_undershoot_mismatch read 252.9 mV at sample 17, 4 of
   30 above 200 mV, against 230.1 mV and 2 of 30 in the event release. On
   the event release's draws, a copy of its netlist with only the sizes
   changed read 217.9 mV with 2 of 30 above (what-if), so the rise comes
   with the new draws. The nominal handover at slow, -20 C moved from
   0.115 to 0.116 mA and at typical, -20 C from 0.230 to 0.240 mA, and the
   least phase margin of any row is now 46.4 degrees at fast, -20 C,
   RANGE=0, no load, CL 0, where it read 48.0 degrees before.

Economy range at full load
--------------------------

The slave alone short of 2 mA at slow, -20 C
   At RANGE=0, 2 mA, slow, -20 C, mismatch sample 28 of the 30 settled at
   0.8093 V, against the specification's 0.864 V, and samples 17, 3 and 26
   at 0.8751 to 0.8801 V (vout_economy_mismatch, ``signoff sim`` on commit
   61d472a, extracted core, bias and pass cell from schematics). At sample
   28 the operating point has EA_OUT at 0.014 V and GATE_SLAVE at 0.267 V.
   With EA_OUT at VSS the push-pull stage sinks all it can, the four
   pull-down units and the 24 boost units, and the slave's 1:80 replica
   diode at GATE_SLAVE takes all of it, 33.7 uA. The slave then has 0.34 V
   across it against a saturation voltage of 0.31 V and carries 2.0 mA,
   59.5 times the diode's current; with VOUT at 0.9 V it would have 250 mV
   and be in triode. The vout row runs 2 mA at slow without mismatch, and
   vout_mismatch runs its samples at typical with no load, so neither saw
   it.

   An ideal sink of 10 uA on GATE_SLAVE brought each of the 30 samples to
   0.894 V or more (operating points on copies of the same netlists). The
   repairs below raised the boost mirror's ratio from 48, which raises the
   stage's largest pull-down and leaves the boost's threshold of 1 uA as it
   is. Over 100 samples of the same sequence, 5 fell below 0.864 V at 2 mA
   before, and with the boost diode 0.3 um wide none did at 2.3 mA
   (what-ifs that resize the devices in the extracted netlist, so the
   mismatch draws stay in order). Each repair was drawn and passed DRC and
   LVS, and each was left out:

   - Boost units 1.35 um wide (ratio 65): the row was met (0.8950 V
     least), but range_change_settling read 14.61 mV at slow, -20 C, 1 mA,
     100 pF against 9 mV, and the units' drains on GATE_SLAVE cut the least
     damping to 0.424 (45.3 degrees at fast, -20 C, RANGE=0, no load, CL 0).
   - Boost diode 0.37 um (ratio 65): the row was met (0.8948 V least), but
     the loop-gain bench's operating point at slow, -20 C, RANGE=1, 20 mA
     did not converge, so phase_margin_full had no figure there. A 0.4 um
     diode (ratio 60, the row not run) read 11.04 mV in
     range_change_settling at 1 mA, CL 0.
   - Boost diode 0.3 um (ratio 80), in a whole ``signoff run`` on commit
     2ef9c86: the row was met (0.8963 V least) and
     load_step_undershoot_mismatch fell to 179.2 mV, but
     range_change_settling read 15.77 mV at slow, -20 C, 1 mA, CL 0 (at
     most 8.02 mV before) and model_undershoot_error 34.2 % at slow (15.1 %
     before).

   At RANGE=0 and 1 mA the boost already conducts at slow, -20 C, and the
   stronger mirror holds EA_OUT higher there (0.385 V against 0.376 V at
   ratio 80). After RANGE rises at 12 us the master returns later
   (GATE_MASTER below 1.0 V at 16.71 us against 16.42 us), and its
   overshoot, now 0.916 V at 17.05 us, falls inside the settling window
   that opens 5 us after the edge. The model's slave gain, a line through
   the rest point, takes in the boost's knee and rose from 2.27 to 2.86 at
   ratio 80. The row stays in signoff/pending with sample 28's 0.8093 V.

Load step at the input range's ends
-----------------------------------

The master late at 1.32 V
   At slow, -20 C the load step read 221.8 mV of undershoot at VIN 1.32 V
   against 144.0 mV at the corner's own 1.15 V (load_step_undershoot_slow_vin,
   ``signoff sim`` on commit ccb5d70, extracted core, bias and pass cell
   from schematics). At 0.1 mA the push-pull pull-down units, whose drains
   sit at GATE_SLAVE and so follow VIN, copy 1.45 times the DOWN diode's
   current at 1.32 V and 1.20 times at 1.15 V (operating points of the
   schematic). DRIVE then rests higher (0.448 V against 0.434 V), the ATPS
   input units take more than I0, and COMPARE rests at 0.126 V in place of
   0.280 V. After the load edge COMPARE climbs about 0.2 V before the master
   conducts, and GATE_MASTER was 0.3 V below VIN about 200 ns later than at
   1.15 V. The other seven points of the three rows, typical at both ends,
   slow at 1.32 V and 85 C and fast at 1.15 V, read 85.6 to 161.1 mV. Three
   repairs were tried and left out:

   - Pull-down units 0.4 and 0.6 um long read 214.1 and 195.6 mV there
     (what-ifs on copies of the extracted netlists), and longer units had
     already cost phase margin at fast, no load, CL 0 (Light-load release).
   - A floor on COMPARE: a 0.25 uA copy of the bias into a 1u/1u diode over
     eight 0.5u/1u units of the compare diode, and a 1u/1u follower from VIN
     that sources into COMPARE below that level. It met the row, and
     load_step_undershoot_mismatch, but lifted COMPARE at fast, 85 C, no
     load from 0.1225 to 0.1315 V, where the input units take only about
     2 % more than I0, and ringing_full read 2.1187 mV against 2 mV there
     (whole ``signoff run`` on commit 0038692).
   - A lower floor (a 3u/1u diode over 16 units, a 0.5u/1u follower) read
     127.8 mV at worst on the three rows and 196.3 mV over the mismatch
     samples, and 1.9495 mV of ringing. In the whole ``signoff run`` on
     commit ee8e342 the loop-gain bench's operating point at slow, -20 C,
     RANGE=1, 20 mA did not converge, so phase_margin_full had no figure
     there, and light_load_band_sample read 47.8 mV at sample 116, a draw
     that the added devices reorder; the floor's own part in it was not
     isolated.

   The row stays in signoff/pending with 221.8 mV. A cascoded pull-down,
   which would remove the cause, was not built.

Light load at the slow corner
-----------------------------

A trip below the no-load current
   At slow, -20 C, RANGE=1, mismatch samples 86, 116 and 125 of samples 1 to
   125 held a limit cycle with no load, at worst 98.99 mV peak to peak and
   58.07 mV from 0.9 V (sample 116, CL 0; light_load_ripple_slow_sample and
   light_load_band_slow_sample, ``signoff sim`` on commit 10fb9dc,
   extracted core, bias and pass cell from schematics). At 0.25 mA they
   swung 22.5 to 75.1 mV (what-if copies of the same decks). With no load,
   operating points of samples 1 to 300 put GATE_MASTER 0.32 to 0.40 V below
   VIN in samples 3, 86, 102, 116, 125, 159 and 225, and within 0.1 V of VIN
   in every other sample. The nominal trip there is 0.116 mA, and in these
   samples the mismatch of the push-pull stage's mirrors puts it below the
   no-load current of about 10 uA. The master then carries the light load
   with the slave nearly off, and the master path alone gives the Miller
   loop a growing pair at 3 to 8 MHz. The loop-gain bench on samples 86, 116
   and 125 read -12.0 to -37.4 degrees from 20 to 200 uA. The light_load
   rows at typical drew no such sample, and no stability row runs mismatch.

   The trip cannot simply move up, because the load step from 0.1 mA needs
   it near 0.1 mA at slow, -20 C (Light-load release). Three repairs were
   tried on copies of the extracted netlists, with the added devices after
   every other device so that each sample kept its draws. Each was left out:

   - A floor on the master set by the slave's current. A 1:160 copy of the
     slave, mirrored against a 0.25 uA reference, drove a sink of five
     times the difference onto COMPARE, about 0.9 uA with no load and none
     above about 40 uA in the slave. No sample of 300 at slow, -20 C, nor of
     150 at each of six other corner and temperature pairs, kept the master
     on with no load, and samples 86, 116 and 125 settled there. Between
     the trip and the floor's zero, however, the sink adds five times the
     input units' share to the master path's gain. The same samples read
     down to -52.8 degrees from 20 uA to 0.5 mA and swung 37.9 to 103.7 mV
     at 0.25 mA. This floor was also drawn and passed the core's DRC and
     LVS.
   - The same floor with a 0.625 uA reference, so its zero lies near 0.1 mA.
     The samples settled with no load, and at 0.05 mA all but sample 116
     with 100 pF (9.7 mV peak to peak). The nominal load step was unchanged,
     but at 0.25 mA five of their six points swung 36.6 to 92.5 mV.
   - A resistor of 20 or 50 kOhm from VIN to GATE_MASTER beside the keep
     current, so that the GATE_MASTER pole stays up while the master
     carries little. Sample 116 read -38 to +24 and -73 to -18 degrees from
     no load to 0.5 mA.

   A floor lifts a low trip by only a fraction of its own zero and raises
   the master path's gain by the same factor, so no size of it serves both.
   Two further cases that the review of the floor raised, a weak copy that
   lifts the handover and the supply's ends, were not run once the floor
   was left out. The repair at the cause is a trip set by the slave's own
   current (Slave-sense ATPS, not in this release). Both rows stay in
   signoff/pending with sample 116's figures.

First enable clamp, floor and tail boost, not in this release
-------------------------------------------------------------

Four parts were added to the error amplifier and drawn: a clamp that holds
EA_OUT at its working level while READY is low, the READY latch, a floor
under EA_OUT, and a tail boost switched by a comparator of FB against VREF.
The push-pull stage held GATE_SLAVE at VIN while READY was low. This form is
not in the macro, and the clamp and READY of the event release replace its
first two parts. In a whole ``signoff run signoff/didcot_rail.toml -j 8`` on
a branch that was not kept, which had them with the ATPS enabled by READY,
two rows that the damping release meets were missed:

- ringing_full read 2.041 mV at fast, RANGE=1, 0 mA, 100 pF, 85 C, against
  1.841 mV before.
- load_step over the mismatch samples gave no figure at sample 26, because
  VOUT still swung 73.7 mV peak to peak in the last window, 20 us after the
  step back to 0.1 mA. The tail boost switches on in the overshoot of that
  step, and the cause suspected then was that with that sample's offset
  the boost and the loop keep trading the rail. No run isolated it.
  The event release later found such a limit cycle at another sample with
  none of these parts on EA_OUT (Event release, A mismatch sample that
  limit-cycles), so the new draws of the mismatch, not the boost, are the
  more likely cause.

The same run met enable_cycle at every point and still missed supply_dip
(1.068 V at fast, 85 C, 0.8 V dip, 1 mA, 100 pF) and the 5 mA overload at
RANGE=0 (316.6 mV at slow, -20 C). Its spec check took 2,351 s against
1,347 s for the damping release, so the whole CI run would also have passed
the 30 minutes. The parts are described below as they were measured. Figures
marked "schematic" come from single ngspice runs of decks written for the
case on the schematic netlists of the whole macro. The others come from
``signoff sim`` runs of signoff/didcot_rail.toml on the extracted core with
the bias and the pass cell from their schematics, and the ATPS of the
damping release.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Behaviour
   * - Clamp
     - MCREF, MCREPLICA, MCUNIT, MCLAMP, MCOFF
     - a source follower of four fingers whose replica stands on a mirror
       unit fed by a long PMOS, so EA_OUT rests at one mirror gate-source
       voltage with the mirror's four units as its load (XM18) and the
       follower sources far more as EA_OUT falls below it; off once READY
       is high
   * - READY
     - MRRESET, MRTRIP, MRSENSE, MRHOLD, MRINVP, MRINVN
     - cleared while EN is low; set when a mirror unit on EA_OUT outruns
       half the clamp's reference current, then held by MRHOLD until EN
       falls
   * - Floor
     - MFREF, MFSENSE, MFDIODE, MFMIRROR, MFUPDIODE, MFBLEED, MFUP
     - a short NMOS on EA_OUT against about 200 nA; the shortfall is
       mirrored 64 times into EA_OUT
   * - Tail boost
     - MDTAIL, MDFB, MDREF, MDDIODE, MDOUT, MBINVP, MBINVN, MBOOST, MBOOSTSW
     - a comparator pair with its own 0.5 uA tail and a 2:3 mirror, so
       FLAG rises once FB is 10 to 15 mV above VREF, and a 40u/1u PMOS
       switched onto TAIL

A boost detector on the amplifier's own pair latched dead
   The first cut read FB's share of the tail from a copy of the mirror
   current and compared it with a tenth of the tail. At slow (both
   temperatures) and fast, 85 C the operating point settled with the boost
   on, EA_OUT at 1.07 to 1.20 V and VOUT at 0 V (schematic). With FB low,
   the switch XM15 in the diode branch passed only a few uA at a mirror
   voltage of 0.61 V, the rest of the boosted tail spilled into the output
   side, and the detector read the small FB-side share as FB high. The
   boost now has its own comparator pair, so its state does not depend on
   the amplifier that it drives.

The floor's output mirror leaked into EA_OUT
   The first floor mirrored its shortfall through an 8u/1u NMOS and a
   16-times 0.5u PMOS. Their leakage with the floor idle moved VOUT at fast,
   85 C, RANGE=1, no load from 0.9024 to 0.8789 V, and removing MFUP alone
   restored 0.9024 V (schematic operating points). The NMOS mirror is now
   2 um long, the PMOS 1 um, and MFBLEED (about 40 nA from IBIAS) holds
   FLOOR_UP at VIN against the leakage. VOUT then read 0.9023 V there, and
   at the five corners at 0 and 20 mA (RANGE=1) and 2 mA (RANGE=0) it moved
   by at most 0.1 mV against the circuit before this release (schematic).

The floor's replica sat too low
   Four mirror units on EA_OUT against 37 nA engaged only at 0.135 V at
   typical in a DC sweep with EA_OUT forced (schematic), well under
   EA_OUT's 0.324 V at the slave's 2 mA, so the current density of the
   sense units was raised about fivefold. A fixed ratio cannot follow EA_OUT at 2 mA over the corners,
   because the slave's gate sits at 0.24 V at slow and 0.63 V at fast, so
   EA_OUT at 2 mA lies 112 mV under the mirror level at slow, -20 C and
   31 mV under it at fast, 85 C. The ratio is set where that distance is
   largest, and with the final sense device the floor lies 31 mV under
   EA_OUT at 2 mA there and 124 to 239 mV under it elsewhere (schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - EA_OUT at 2 mA, RANGE=0
        - Floor onset
      * - typical, 27 C
        - 0.324 V
        - 0.192 V
      * - slow, -20 C
        - 0.297 V
        - 0.266 V
      * - slow, 85 C
        - 0.332 V
        - 0.188 V
      * - fast, -20 C
        - 0.314 V
        - 0.190 V
      * - fast, 85 C
        - 0.353 V
        - 0.114 V

The floor rang against the loop through EA_OUT
   With one sense unit against 50 nA and a mirror of 8 times 32, EA_OUT
   swung between 0.145 and 0.28 V at about 2 MHz through a 5 mA overload
   at RANGE=0 (typical, -20 C, 100 pF, a copy of the extracted run) and
   between 0.165 and 0.222 V in the 0.8 V supply dip (schematic). The floor
   is a loop of about 256 uS into the 7.2 pF at EA_OUT, so its unity gain
   lay near 6 MHz, above the 2 MHz pole of the FLOOR node with the 4u/2u
   mirror on it. Four sense units against 200 nA with a mirror of 2 times
   32 cut the gain to 64 and move the FLOOR pole well above the unity gain.
   EA_OUT then held at 0.221 V without ringing through the same overload
   (schematic).

The floor's sense gate cost the slow master-path pair
   With the sense drawn as four 1u/4u units, loop_gain at slow read
   phase_margin_full 44.906 degrees (85 C, 0.5 mA, 100 pF, a damping ratio
   of 0.419 at 4.55 MHz) and phase_margin_handover 44.962 degrees (0.25 mA,
   100 pF), against 45.46 in the damping release. On copies of the first
   point's extracted netlist, removing the sense device gave 45.164
   degrees, removing the clamp 44.922, and moving the comparator's gate
   from FB to VREF 44.581. The sense is now one 4u/1u device with a
   quarter of the units' gate area and four times their W/L, which lowered
   the floor's onset by 25 to 45 mV (the table above gives the final
   onsets). A 1u/1u device had put the onset at slow, -20 C at 0.326 V,
   above EA_OUT at 2 mA.

VIN returning from 0.8 V still overshoots
   With the floor and the boost, supply_dip_peak at typical read 1.022 to
   1.056 V for the 0.8 V dips at 1 mA and 0.958 to 1.014 V at 10 mA, and
   0.905 to 0.937 V for the 1.0 V dips, against 1.126 V before. In a
   schematic run at typical, 27 C, 1 mA, CL 0, with the floor of one sense
   unit, EA_OUT stood at the floor
   through the dip and had climbed to 0.39 V, its level at 1 mA, by the
   time VIN reached 0.995 V, with GATE_SLAVE at 0.43 V. GATE_MASTER was
   still at 0.20 V, and VOUT followed VIN to 1.024 V until the master let
   go. The boost tripped only once VIN reached about 0.99 V, because the
   comparator's tail, like the amplifier's, needs about 0.1 V above FB plus
   a source-gate voltage. It then drove EA_OUT to 0.70 V, and once the
   master turned off VOUT fell to 0.556 V before it recovered. The release
   of GATE_MASTER sets this peak, so the row stays open for the ATPS that
   holds the master on READY.

Overload at RANGE=0 recovers through an inverted amplifier
   With FB far below VREF the input device on FB has little drain headroom
   over the mirror, part of the tail current moves to the device on VREF,
   and EA_OUT is pushed up although VOUT is low. After a 5 mA overload at
   RANGE=0 (typical, -20 C, 100 pF, schematic) VOUT rose at about 0.7 V/us
   after the load fell, while EA_OUT climbed from the floor's 0.221 V to
   0.38 V and turned the slave down. overload_release_economy reads
   141.6 mV there with the final floor, and read 222.1 mV while the floor
   rang. At slow, -20 C, where the floor lies closest to EA_OUT's level at
   2 mA, it reads 316.6 mV with the final sense device, so the row stays
   open.

VREF ramp from 0 V
   With VREF rising from 0 to 0.5 V over 100 us after EN (typical, 1 mA,
   CL 0, schematic), VOUT led 1.8 VREF by 197.4 mV at 5.06 us, where VREF
   was about 15 mV, by 79.7 mV at 20 us and by less than 2 mV from 50 us
   on. It is the same missing drain headroom of the input device on FB,
   here with FB under 0.15 V. A cure needs a lower mirror or an NMOS input
   stage beside the PMOS pair, which is not a change to this release, and
   no row covers a VREF ramp.

The core grew by a third
   The five rows above the error amplifier raised its block from 40.1 to
   99.1 um and the core from 25,494 to 38,971 um2 with Cm in two rows of
   four. Cm in one row of eight brought the core to 33,941 um2 with the
   final floor. The space above the push-pull stage and the ATPS is still
   empty, so placing the new rows beside the amplifier is where the area
   can be recovered.

Slave-sense ATPS, not in this release
-------------------------------------

An ATPS that compares a 1:80 copy of the slave's current with I0 was built
on the schematic and drawn, and is the fourth recorded attempt at the
handover row. It is not in the macro, because on the extracted core it
missed two rows that the damping release meets. The circuit was: the slave
as 80 fingers of 0.6 um, one finger as the copy, a 2u/0.5u cascode biased
from a matched diode on SLAVE_OUT that carries I0, I0 of 3.5 uA sunk on
COMPARE, a GATE_MASTER diode of 15u (master mirror 32, so G = kM/N = 24),
one push-pull input unit on EA_OUT pulling COMPARE down, the twelve COMPARE
capacitors, and a 2.9 pF ramp that drives a 20u/1u sink on COMPARE at each
RANGE edge. The figures below come from ``signoff sim`` runs of single
benches on its extracted core, with the bias and the pass cell from their
schematics.

Handover and load step
   The handover read 0.257 to 0.702 mA over every corner (slow, -20 C to
   fast, 85 C) and 0.343 to 0.772 mA over the 30 mismatch samples at
   typical, so the row and its mismatch row were met. The load step over
   the mismatch samples read 73.2 to 122.4 mV of undershoot at typical, because
   COMPARE now rests at VSS at 0.1 mA and the cliff of the damping release
   is gone.

RANGE edges
   range_change met both rows at typical and fast (at most 22.6 mV of
   deviation and 0.82 mV of settling) and missed settling at slow, -20 C,
   2 mA (15.1 mV, 13.8 mV resistive), where the ramp is slowest and the
   master hands over 4 to 6 us after RANGE falls.

Without the COMPARE capacitors the master path oscillates
   With the twelve capacitors removed, loop_gain at typical, RANGE=1, CL 0,
   -20 C read -16.5 to -37.7 degrees from 0.5 to 2 mA, with a growing pair
   at 31 to 52 MHz. With them the points read 53 to 90 degrees.

Overshoot while the master lets go
   Once the slave is cut off, only I0 discharges COMPARE. With no input on
   EA_OUT the overshoot at typical, -20 C read 145.7 mV. One 1u/4u input
   unit on COMPARE cut it to 83.9 mV, and the overshoot at slow, -20 C read
   195.8 to 198.4 mV with I0 at 3.5 uA.

Mid-load margins and full load, why it was held back
   phase_margin_handover read 27.5 degrees at typical, 5 mA, 100 pF and
   40.8 and 44.2 degrees at 10 and 2 mA, against 52.9 degrees in the damping
   release. Above the handover the slave carries at least N I0, more than
   before, and with the master path held off by 1 nF on GATE_MASTER the
   5 mA, 100 pF point still read 44.2 degrees, so the Miller loop through
   the push-pull stage is at its limit at that slave current. At slow,
   RANGE=1, 20 mA the loop gain never reached 0 dB, and output_voltage read
   VOUT at 0.8828 V with EA_OUT at 0.083 V at -20 C, CL 0. The likely limit
   is the 0.5u/1u COMPARE diode at about 10 uA, whose gate voltage takes the
   cascode out of saturation. A wider COMPARE diode with its pull-down at
   the same ratio, and a push-pull bias that grows with the load, were not
   run. Both rows are binding or met, so the slave-sense ATPS stays out
   until they hold.

Supply-dip comparator, not in this release
------------------------------------------

The tail boost of the held-back error amplifier tripped only once VIN had
returned to about 0.99 V, because its PMOS comparator needs the same
headroom as the amplifier's own pair. A comparator with an NMOS input pair
works from a VIN of 0.8 V, so it was tried as the third attempt at
supply_dip_peak. Its pair (4u/1u on FB, 5.6u/1u on VREF, so it trips about
10 mV above VREF in weak inversion) drives a PMOS mirror load, and its
output turns on a PMOS switch from VIN. It was added as a subcircuit at the
macro level to copies of the supply_dip decks that signoff wrote for the
extracted core, with the bias and the pass cell from their schematics, at
RANGE=1, 1 mA, CL 0 and a 0.8 V dip. It was not drawn, and it is not in
the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator tail
     - Switch
     - Peak VOUT
     - Least VOUT after the peak
   * - typical, 85 C
     - none
     - none
     - 1.132 V
     - 0.802 V
   * - typical, 85 C
     - 0.5 uA
     - 2u/0.5u onto EA_OUT
     - 1.038 V
     - 0.447 V
   * - typical, 85 C
     - 0.5 uA
     - 8u/0.5u onto EA_OUT
     - 1.011 V
     - 0.252 V
   * - typical, 85 C
     - 2 uA
     - 2u/0.5u onto EA_OUT
     - 1.032 V
     - 0.445 V
   * - typical, 85 C
     - 2 uA
     - 2u/0.5u onto EA_OUT, 4u/0.5u onto GATE_SLAVE, 20u/0.5u onto
       GATE_MASTER
     - 1.024 V
     - 0.649 V
   * - fast, 85 C
     - none
     - none
     - 1.137 V
     -
   * - fast, 85 C
     - 2 uA
     - 2u/0.5u onto EA_OUT
     - 1.040 V
     - 0.497 V
   * - fast, 85 C
     - 2 uA
     - the three switches above
     - 1.042 V
     - 0.633 V

The comparator changed state about 150 ns after FB passed its threshold
(typical, 85 C, VIN near 0.93 V), and VOUT had followed VIN past 0.936 V
by then. VIN rises at 0.4 V/us, so the rail gains 18 mV from the threshold
to the row's bound in about 45 ns, and the comparator, EA_OUT and both
gates must all move within that time. Once the switches had turned the
pass devices off, nothing pulled EA_OUT or the gates back at the same
rate, and VOUT fell to between 0.25 and 0.65 V before the loop recovered.
A comparator fast enough for the first part, with a release as fast as its
attack, was not found, so the row stays in signoff/pending with three
recorded attempts (the floor and the tail boost above, and the two forms of
this comparator).

Testbenches
-----------

Measure windows past an aborted run
   ngspice returns 0 rather than a failure for a max, min or avg measure whose
   window lies past the end of an aborted transient. Every transient deck
   checks that the run reached its last window before printing.

Coarse steps hide the oscillation
   The first release's function deck printed 1.22 mV at typical with CL 0,
   where a transient with 50 ps steps at RANGE=1, 0.5 mA oscillates from
   0.714 to 1.124 V at 142 MHz. Gear integration with a maximum step of 50
   to 500 ns damps such an oscillation to microvolts. Every transient deck
   now judges each settled level over its last 200 ns with a step of at most
   50 ps, and prints its figure only where the peak-to-peak ripple there is
   at most 2 mV. A 1 uA load kick 50 ns before each judged window starts any
   oscillation that the coarse part left at rest.

One maximum step for a whole transient
   ngspice reads the maximum step once at the start of a ``tran`` and keeps
   it through ``stop`` and ``resume``, and a new ``tran`` starts again from
   the operating point. The fine windows are therefore bounded from inside
   the circuit by a Verilog-A instrument that calls ``$bound_step(50 ps)``
   while its control node is high (benches/instruments, compiled by OpenVAF).
   It connects to no node of the macro. On an RC test deck with a 20 ns
   maximum step, the longest step inside the window was 50 ps and outside it
   2.52 ns.

Kick response read as ripple
   The first cut judged the whole 300 ns window including the 1 uA kick. At
   typical, RANGE=0, no load, CL 0 the kick's own dip gave 1.28 mV of
   ripple in a loop that settles, close to the 2 mV bound. The judged window
   now starts 50 ns after the kick, where the same point shows 0.23 mV (the
   quiescent deck in the sign-off run on commit f9eae75).

Oscillating runs cost ten times the time
   An oscillating loop forces small steps through every coarse part that
   follows the first fine window. The first timed sign-off run took
   53 CPU-minutes, 11.9 of them in 14 function runs of up to 162 s each.
   The function deck now pauses at the end of each level and stops at the
   first one outside the 4 % band, because its worst error can only grow
   from there. It then prints that error and no ripple. The judged windows
   were also cut from 300 to 250 ns of fine steps.

Fine steps in the ringing deck
   The ringing deck held 50 ps steps from the pulse's rising edge to the
   end, 1.52 us of them, and took 2,209 CPU-seconds at typical alone, about
   half of the whole run. Only the 200 ns window that starts 300 ns after
   the falling edge is judged, so the fine steps now start 10 ns before the
   falling edge, and that edge is the kick that the window sees. At
   typical, on the extracted core with the bias and the pass cell from
   their schematics, the 20 points read the same ringing within 0.3 uV
   (the largest 1.2887 and 1.2885 mV, RANGE=1, no load, 100 pF, 85 C) in
   964 CPU-seconds. The excursion over the pulse (response_mv) is still
   printed, from the coarse steps, and no row reads it.

Sweeps that stop early
   ngspice ends a DC sweep at the first point that fails to converge, keeps
   the points before it and carries on with the control block. A
   load_regulation sweep that stopped at 10.2 mA printed 0.25 mV/mA where the
   whole sweep gives 0.50. Both DC decks now print only when the swept load
   reached its last value.

Handover outside the sweep
   At fast, 85 C the master already carries 28 % of the first 0.05 mA step,
   and the handover deck reported no crossing, a missing value. It now
   starts its search at the first step and prints 0.05 mA as an upper bound
   there, or the last step as a lower bound where the master never reaches
   10 %.

Start-up pulls an unloaded rail below ground
   At typical, RANGE=0, no load, CL 0, VOUT falls to -0.51 V just after EN
   rises. EA_OUT slews from 1.19 to 0.37 V in about 150 ns while GATE_SLAVE
   is still at VIN, and Cm drags the rail down with nothing but the divider
   and wiring to hold it. With 100 pF the dip is 34 mV. The project's row
   startup_floor (at least -50 mV, no load, CL 0) records it, and it is open
   for the compensation release.

Unity-gain frequency of the inner probe
   In the sign-off run on commit ffd4797 the worst margin point (slow,
   RANGE=1, 0.5 mA, 100 pF, -20 C) printed inner_unity_gain_hz = 20.0 beside
   inner_phase_margin_deg = 45.211. Below the corner of the inductor that
   opens SENSE the outer loop is still closed, so the inner probe's gain
   rises through 1 near 20 Hz at +90 degrees before it falls through 1 near
   3.5 MHz, and the script gave the frequency of the first crossing. The
   margin was right, since it is the least over all crossings. The script
   now gives the frequency of the crossing that sets the margin (3.50 MHz
   there, rerun on the same data), and a test of a probe that rises through
   1 checks it. No row reads the unity-gain frequency.

A last step of 1e-20 s
   In a whole run of this release's circuit before the change, two of the
   36 ringing_full points stopped with 'Timestep too small' at 1.72 us, the
   final time, after the judged window was complete. At one of them, slow,
   85 C, RANGE=1, 0.5 mA, CL 0, the last step was 2.5e-20 s: the 50 ps
   bound ran into the final time. The bound now ends 1 ns after the judged
   window and the run goes on to 1.73 us. On that point's deck the figure
   is unchanged (0.0868 mV), and in the release run every ringing point ran
   to the end.

The ATPS's switch-off at 50 ns steps
   range_change at fast, 85 C, 1 mA, 100 pF stopped with 'Timestep too
   small' at 9.07 us, as the detector switched the ATPS off at the end of
   the falling ramp. 100 Newton iterations a time point did not help. With
   a maximum step of 25, 20 or 10 ns the point ran to the end (16.6, 16.6
   and 16.5 mV from 0.9 V), and the deck now takes 25 ns. In the release
   run every range_change point ran to the end.

Review runs
-----------

These runs were made once on the schematic netlists of the first release,
with its testbenches and its margin script. The sign-off figures come from
``signoff run signoff/didcot_rail.toml`` and the rest from single ngspice runs
of the named bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - Result
   * - R1, EA_OUT window
     - output_voltage, ss, -20 C, 1.15 V, RANGE 1
     - 0 mA: VOUT 0.9000 V, EA_OUT 0.410 V, tail 0.855 V, margin 0.344 V.
       20 mA: VOUT 0.8984 V, EA_OUT 0.318 V, margin 0.436 V.
   * - R1, EA_OUT window
     - output_voltage, ff, 85 C, 1.32 V, RANGE 1
     - 0 mA: VOUT 0.9007 V, EA_OUT 0.423 V, tail 0.692 V, margin 0.169 V.
       20 mA: VOUT 0.8990 V, EA_OUT 0.335 V, margin 0.257 V.
   * - R3, gate poles at full load
     - loop_gain, ff, 85 C, 20 mA
     - CL 0: 88.2 degrees (SENSE), pass probe 162.9 degrees at the top of
       the sweep. CL 100 pF: 73.8 degrees (pass probe, 57.7 MHz), 25.1 dB.
   * - R8, PSR against bandwidth
     - psr at 10 mA and loop_gain at 20 mA, ss, 1.15 V, 100 pF
     - -20 C: -38.4 dB, unity gain 0.86 MHz. 85 C: -37.7 dB, unity gain
       1.01 MHz. loop_gain has no 10 mA point in CI.
   * - R9, FB capacitor
     - loop_gain, ff, 85 C, 1.32 V, no load, 100 pF
     - With it: 21.2 degrees at SENSE. Without it: 7.7 degrees. Both miss
       the row, which stays open.
   * - R10, sign-off cost
     - whole ``signoff run`` under ``taskset -c 0,1``
     - 3 min 56 s of wall time and 7.6 CPU-minutes, on the commit before the
       ATPS keep current was raised to 4 uA.
   * - R11, divider noise
     - noise, ss, 1 mA, 100 pF, RANGE 1
     - -20 C: 66.3 uVrms in all, divider 35.6 uVrms. 85 C: 77.5 uVrms,
       divider 43.1 uVrms.
