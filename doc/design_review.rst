Design review
=============

The plan was reviewed once before design work, by reviewers who had only the
specification, the locked limits and the plan. A second set of cases was found
later by reading the plan and the specification. Each finding below was either
fixed in the plan or the circuit, or is still open and listed in
signoff/pending. The run that covers each one is named in the last column.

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
     - loop_gain, sense_ and pass_ figures; phase_margin_full and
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
