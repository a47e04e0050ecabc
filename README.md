# didcot-rail

didcot-rail is a capacitor-less, low-noise 0.9 V LDO hard macro in IHP SG13G2 for the clock-recovery and VCO rail of an optical-link transceiver. It regulates VIN of 1.15 to 1.32 V down to 0.9 V for loads of 0 to 20 mA into 0 to 100 pF of on-chip rail capacitance. A PMOS-input error amplifier drives a gm-boosting push-pull stage for the slave pass device and an adjustable-threshold push-pull stage (ATPS) for the master, so the loop keeps three stages over the whole load range. The ATPS turns the master on near 0.5 mA in the full range (RANGE=1) and holds it off in the economy range (RANGE=0, up to 2 mA). The core (error amplifier, push-pull stage, ATPS and the Miller capacitor Cm) is drawn in Magic, and the stability and load-step rows, with every other row of the regulator, are simulated on its extracted netlist. The bias and the pass cell are not drawn yet and are simulated from their schematics.

The integrator's reference is the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

```
 VREF -(RC)-> INN +-----------+ EA_OUT  +-----------+ GATE_SLAVE  +------------+ SLAVE_OUT
                  |   error   +----+--->| push-pull +----+------->| slave pass +----+--> Cint 40 pF
 FB ------------> | amplifier |    |    | + boost   |    |        +------------+    |
            INP   +-----------+    |    +-----------+    +-- load-tracking diode   |
                                   |    +-----------+ GATE_MASTER +------------+    +--> VOUT
                                   +--->| ATPS, I0, +------------>| master pass+----+
                                   |    | COMPARE   |      |      +------------+    |
                                   |    | gate caps |                                 |
                                   |    +-----------+                               |
                                   +---------------- Cm 7.2 pF ---------------------+
 SENSE --> rppd divider, 4 units over 5 --> FB        bias (beta multiplier) --> IBIAS_EA, IBIAS_PP, IBIAS_ATPS
```

Cint (six cap_cmim units) sets a floor under the rail capacitance, and the diode-connected PMOS at GATE_SLAVE, a 1:80 replica of the slave, lowers the push-pull gain as the load rises. COMPARE, the ATPS's internal node, is loaded by twelve NMOS gate capacitors that are small while the master is off and large once it conducts, so the master path is slow in small signal and fast in a load step. The boost branch of the push-pull stage has a 3 pF capacitor that is switched in at RANGE=0 only. When RANGE falls, a sink on COMPARE ramps up to just above I0 over several microseconds before the ATPS is switched off, and when RANGE rises it ramps down again, so the master hands its current over at a rate the loop follows. While EN is low a one-sided clamp holds EA_OUT at its working level, and an internal READY latch, set once EA_OUT is back near that level, enables the push-pull stage and the ATPS.

## Layout

![didcot_core layout](doc/didcot_core_layout.png)

The drawn core measures 32,665 um2 (signoff's area of didcot_core, 25,494 um2 before the RANGE ramp and the enable clamp) against the about 0.03 mm2 of the architecture's Budgets, so it is about 9 % over that figure. The three blocks sit in a row at the bottom: the push-pull stage, mirrored so that GATE_SLAVE leaves at the core's left edge, with its 3 pF boost capacitor beside its transistors, then the error amplifier, mirrored so that its NMOS row faces those capacitors, then the ATPS with its twelve gate capacitors and, to their right, the ramp capacitor, the ramp sink and its detector and switches. The error amplifier's block is 48 um tall, as the push-pull stage, and holds the clamp and the READY latch in an NMOS row over its tail mirror and a PMOS row in its own well. READY runs on an inner track of the channel and has no pin. Above them a channel of metal3 tracks, one for each port, carries every connection between blocks, and each track runs only from its pin to its farthest drop. GATE_SLAVE has the lowest track with VSS between it and DRIVE, since 44 fF of wiring on GATE_SLAVE, 10 fF of it to DRIVE across the push-pull stage, cost 8 degrees of phase margin in the first placement. Cm (eight cap_cmim units of 24.3 um) lies above the channel, bottom plates on VOUT and top plates on EA_OUT. The area where the capacitor from VOUT to GATE_MASTER stood is left empty, so the outline did not change.

The error amplifier's input pair is a cross-quad of 11-finger halves with a dummy finger at both ends of each row. The mirrors that set the stage ratios are drawn from identical units with the diode in the middle or interdigitated: the push-pull stage's pull-up and pull-down mirrors (two units, diode, two units), its boost pull-down (twelve units, diode, twelve units) and its reference row (the 2u/2u boost reference, four 1.9u/2u reference units and the 2u/2u diode, each a device of its own with their gates strapped in metal1), and the ATPS's pull-down mirror (four units, diode, four units) and its PMOS mirror from IBIAS. Every NMOS row has its own substrate tie, and the n-wells are tied to VIN. The picture is made by `make layout-png` (KLayout's Python module) and is generated.

The macro's estimated wire loads on GATE_SLAVE, GATE_MASTER, FB and VOUT stand for the routes from the core to the pass cell and stay; none stood for wiring inside the core, which now comes from the extraction.

The core's SPICE level has two more ports than the architecture's table: EA_OUT (the error amplifier's output and Cm) and DRIVE (the inputs of the push-pull stage and the ATPS). The macro ties them. The layout keeps them apart, so the loop-gain bench can break every loop at one wire on the extracted core as it does on the schematic.

The capacitor plates of the whole macro, summed from the schematics, take 34,848 um2 of MIM: Cint 26,934, Cm 4,724, the boost capacitor 1,971 and the feedback divider's feed-forward capacitor 1,218 (Cm and the boost capacitor are in units no wider than 30 um). The pass cell and the bias are not drawn yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | input supply and pass-device source |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 0.9 V | regulated rail |
| SENSE | input | 0.9 V | top of the feedback divider, tied to VOUT at the load |
| VREF | input | 0.5 V | reference, driven through an RC low-pass |
| EN | input | CMOS, VIN domain | high enables the macro |
| RANGE | input | CMOS, VIN domain | 0 economy (0 to 2 mA; a load step with 1 us edges fails there, as VOUT leaves the 4 % band), 1 full (0 to 20 mA; the load-step figures hold at RANGE=1 only, so fast load changes need it) |

## Use

Two commands serve a new user:

- `make sim` writes the leaf netlists from the xschem schematics, draws the core (`make layout`, build/layout/didcot_core.gds), compiles the testbenches' step-bound instrument and runs the function testbench at the typical corner.
- `make test` does the same, prints signoff/pending, runs `signoff run` on each configuration in signoff/ and then the project's own tests, which end with a line `N passed, N failed`.

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending. `make crossings` runs the corner crossings (slow and cold at 1.32 V, fast and hot at 1.15 V, and the passives against the transistors) once, outside CI. `make characteristics` writes the datasheet's table, doc/characteristics.rst, from the values.csv that a whole `signoff run signoff/didcot_rail.toml` leaves in build/signoff/didcot_rail/spec/, and `tclsh scripts/characteristics.tcl --markdown` prints the same table for the results below.

## Behavioural model

model/didcot_rail.va is a Verilog-A model of the macro with the same seven pins, compiled for ngspice by `make model` (OpenVAF). It is an event-free loop of three stages: a tanh-limited input transconductance into a Miller node with Cm to VOUT, two gate drivers with one pole and one slew each, and square-law pass devices with an Early voltage, Cint, the divider and the quiescent current. The model bench of `signoff run` (scripts/model_bench.tcl, with the block testbenches in benches/model/) takes its parameters at each corner from the operating point, a DC sweep and two steps at DRIVE with VOUT held, the error amplifier slewing over Cm, the pass cell alone, Cm and Cint from the netlist's capacitors, the loop gain at 0.1 mA and the macro's PSR. It then runs the model and the transistors through the same load step and prints undershoot_error_pct. `make model-parameters` copies the cards of a model-bench run into model/parameters/ (generated), and `make model-records` runs the long records on the model (PSR from 1 kHz to 100 MHz and a 1.2 ms load sequence with RANGE changes) into doc/model_records.rst (generated). The datasheet's Behavioural model section gives the equations' parameters at each corner.

## Testbenches

ngspice damps a 50 to 400 MHz oscillation to microvolts when its step is 50 ns or more, so every transient testbench judges each settled level over its last 200 ns with steps of at most 50 ps. ngspice keeps one maximum step for a whole transient, so these windows are bounded from inside the circuit by a Verilog-A instrument (benches/instruments/step_bound.va) that connects to no node of the macro. A 1 uA load kick 50 ns before each window starts any oscillation that the coarse part of the run left at rest. A testbench prints its figure only where the window's peak-to-peak ripple is at most 2 mV. The function testbench prints its worst error and ripple over its four levels, and stops at the first level outside the 4 % band.

| Rule | Testbenches |
|---|---|
| 1 uA kick, 200 ns judged at 50 ps, ripple at most 2 mV | function, load_step, startup, shutdown, quiescent, supply_ramp, output_voltage |
| the same kick at their own point before .noise or .ac, no figure if it rings | noise, psr |
| 20 uA, 1 us load pulse, 50 ps steps from 10 ns before its falling edge to 1 ns after the judged window, peak to peak 300 to 500 ns after it | ringing |
| unwrapped phase on both probes, net -180 degree crossings at a gain of 1 or more, no margin where the gain is still 1 or more at 1 GHz; the least-damped closed-loop pair from a vector fit of the transfer from SENSE to VOUT | loop_gain |
| a figure only where the swept load reached its last value; the handover as a bound where it lies outside the sweep | load_regulation, handover |
| the same kick and window at the end of the run, and before RANGE rises in range_change; the run ends in the state it starts from, so its first level is checked on the coarse steps | range_change, enable_cycle, supply_dip, overload |
| at the onset, the load set to 0.9, 1.0, 1.2 or 1.5 times the handover that the deck's own DC sweep finds, and no figure where the sweep does not cross 10 % | loop_gain (phase_margin_onset) |
| 20 us from the operating point with 10 ns steps and a 20 uA, 1 us kick at 6 us, then the 1 uA kick and 50 ps steps to the end; peak to peak and largest distance from 0.9 V over the last 5 us | light_load |

## Results

The table comes from the whole `signoff run signoff/didcot_rail.toml -j 8` on commit 2c1a0ca, whose circuit is that of the light-load release (commit 93fc982: the push-pull stage's output mirrors and reference drawn for matching), with the core simulated from the netlist that signoff extracts from its layout (capacitance only) and the bias and the pass cell from their schematics. Signoff labels such a mixed run "schematic" in its tables. Every value that it shares with the light-load release's own run (`signoff run signoff/didcot_rail.toml -j 8` on commit 93fc982) and with the run that `.ci/run` made on a clean clone of commit 33f9f05 is equal to it. The six load_step rows at the ends of the input range that the corners do not run (`*_vin`: typical at 1.15 and 1.32 V, slow at 1.32 V, fast at 1.15 V, -20 and 85 C) came with the run on 33f9f05, and the two light_load rows at slow, -20 C are new. Its spec check passed 46 of 57 items in 5,623 s, and both planted faults were caught. The eleven failures are the handover and its mismatch row, the load step's undershoot over the mismatch samples and at slow, -20 C, 1.32 V (221.8 mV, load_step_undershoot_slow_vin), phase_margin_onset, the two range_change band rows, supply_dip_peak, vout_economy_mismatch and the two light_load rows at slow, -20 C, which signoff/pending lists. At 1.32 V the push-pull pull-down units copy more of the DOWN diode's current, so COMPARE rests lower at light load and the master starts about 200 ns later than at 1.15 V (design notes, Load step at the input range's ends). vout_economy_mismatch reads "not run" because signoff writes no values for a row with a point that printed no figure, but it was run and fails: at RANGE=0, 2 mA, slow, -20 C, sample 28 of the 30 settles at 0.8093 V, where output_voltage prints no level as its operating point is more than 36 mV from 0.9 V, and the other samples hold 0.8751 V or more. The error amplifier's output has run to VSS there, and the push-pull stage cannot pull GATE_SLAVE low enough for the slave alone to carry 2 mA from 1.15 V (design notes, Economy range at full load). The light_load rows run 20 us from the operating point at RANGE=1. At typical they run the 30 samples (-20 and 27 C, 0 and 0.25 mA, CL 0 and 100 pF) and samples 1 to 152 (-20 C, no load, CL 0), and there VOUT ended within 5.8 mV of 0.9 V with at most 0.47 mV of ripple, so no typical sample held a limit cycle. At slow, -20 C they run samples 1 to 125 with no load, CL 0 and 100 pF, and samples 86, 116 and 125 hold a limit cycle, at worst 98.99 mV peak to peak and 58.07 mV from 0.9 V (sample 116, CL 0). Their ATPS trip lies below the no-load current, so the master carries the light load with the slave nearly off (design notes, Light load at the slow corner). The model rows compare the behavioural model with the same extracted netlists at each corner's own temperature. Minimum and maximum are taken over every corner and the worst point is the one that sets the row. The typical column gives the worst at the typical process corner (1.2 V), and for the mismatch rows the worst sample. The table is printed by `tclsh scripts/characteristics.tcl --values build/signoff/didcot_rail/spec/values.csv --markdown`, and the datasheet's table of electrical characteristics is generated from the same run (`make characteristics`). phase_margin_onset reads "not run" for the same reason: two of its 48 points (fast, -20 C, 1.0 times the handover, 100 pF, and slow, 85 C, 1.0 times, CL 0) gave no figure, where the closed-loop fit did not decide, and signoff then wrote none of its values. Its lowest printed figure was 45.7 degrees (slow, 85 C, 1.5 times the handover, 100 pF).

| Row | What | Limit | Minimum | Typical | Maximum | Unit | Worst point | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| `phase_margin_full` | Phase margin, RANGE=1, 0, 0.5 and 20 mA, CL 0 and 100 pF | at least 45 | 46.66 | 49.40 | 75.53 | deg | slow, RANGE=1, 0.5 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `phase_margin_economy` | Phase margin, RANGE=0, 0 and 2 mA, CL 0 and 100 pF | at least 45 | 46.38 | 49.00 | 75.79 | deg | fast, RANGE=0, 0 mA, CL 0, -20 C | extracted core, bias and pass cell from schematics | met |
| `load_step_undershoot` | Undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF | at most 200 | 77.52 | 131.4 | 144.0 | mV | slow, RANGE=1, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `load_step_overshoot` | Overshoot, 10 to 0.1 mA in 1 us, RANGE=1, CL 100 pF | at most 200 | 15.75 | 29.01 | 38.75 | mV | slow, RANGE=1, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `output_noise` | Output noise 10 kHz to 1 MHz at 1 mA, reference excluded | at most 200 | 60.03 | 118.1 | 128.6 | uVrms | slow, RANGE=0, 1 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `output_noise_stretch` | Output noise 10 kHz to 1 MHz at 1 mA, stretch | at most 120 | 60.03 | 118.1 | 128.6 | uVrms | slow, RANGE=0, 1 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | missed (stretch) |
| `psr` | PSR at 100 kHz, 10 mA | at most -20 | -43.23 | -37.87 | -32.63 | dB | slow, RANGE=1, 10 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `psr_stretch` | PSR at 100 kHz, 10 mA, stretch | at most -28 | -43.23 | -37.87 | -32.63 | dB | slow, RANGE=1, 10 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met (stretch) |
| `load_regulation` | Load regulation over 0 to 20 mA, RANGE=1 | at most 0.3 | 0.08416 | 0.1336 | 0.1464 | mV/mA | slow, RANGE=1, 85 C | extracted core, bias and pass cell from schematics | met |
| `vout` | VOUT untrimmed, both ranges, 0 and 2 mA, CL 0 and 100 pF | 0.864 to 0.936 | 0.8978 | 0.9015 | 0.9021 | V | slow, RANGE=0, 2 mA, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `vout_full_load` | VOUT untrimmed, RANGE=1, 20 mA, CL 0 and 100 pF | 0.864 to 0.936 | 0.8984 | 0.8990 | 0.8995 | V | slow, RANGE=1, 20 mA, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `vout_mismatch` | VOUT untrimmed, fixed-seed mismatch, no load | 0.864 to 0.936 | 0.8970 | 0.9055 | 0.9055 | V | typical, RANGE=0, 0 mA, sample 10 | extracted core, bias and pass cell from schematics | met |
| `iq_economy` | No-load quiescent current, RANGE=0, CL 0 and 100 pF | at most 40 | 36.42 | 36.42 | 36.42 | uA | typical, RANGE=0, CL 0 | extracted core, bias and pass cell from schematics | met |
| `iq_full` | No-load quiescent current, RANGE=1, CL 0 and 100 pF | at most 80 | 43.74 | 43.74 | 43.74 | uA | typical, RANGE=1, CL 0 | extracted core, bias and pass cell from schematics | met |
| `function_typical` | Whole regulator through its operating sequence, typical, CL 0 and 100 pF | at most 36 | 1.240 | 1.251 | 1.251 | mV | typical, CL 100 pF | extracted core, bias and pass cell from schematics | met |
| `function_corners` | Whole regulator through its operating sequence, every corner, CL 0 and 100 pF | at most 36 | 0.8449 | 1.396 | 2.231 | mV | slow, CL 0, -20 C | extracted core, bias and pass cell from schematics | met |
| `startup_enable` | EN rising to VOUT within 4%, 1 mA, CL 0 and 100 pF | at most 50 | 1.005 | 1.844 | 2.542 | us | slow, CL 0, -20 C | extracted core, bias and pass cell from schematics | met |
| `startup_supply_ramp` | VOUT after a 1 ms VIN ramp with EN tied to VIN, 1 mA, CL 0 and 100 pF | 0.864 to 0.936 | 0.9004 | 0.9007 | 0.9010 | V | fast, CL 0, 85 C | extracted core, bias and pass cell from schematics | met |
| `model_undershoot_error` | Model against transistors, load-step undershoot | at most 25 | 0.2448 | 0.2448 | 15.14 | % | fast | model against extracted core | met |
| `startup_peak` (project) | Peak VOUT after EN rises, 0 and 1 mA, both ranges, CL 100 pF | at most 0.936 | 0.9106 | 0.9211 | 0.9259 | V | fast, RANGE=0, 1 mA, -20 C | extracted core, bias and pass cell from schematics | met |
| `startup_floor` (project) | Lowest VOUT through start-up from EN, no load, both ranges, CL 0 | at least -0.05 | -0.001581 | 0.0001733 | 0.1493 | V | slow, RANGE=1, 0 mA, CL 0, 85 C | extracted core, bias and pass cell from schematics | met |
| `handover` (project) | Load at which the master carries 10 %, RANGE=1 | 0.25 to 1 | 0.1161 | 0.2398 | 0.6911 | mA | slow, RANGE=1, -20 C | extracted core, bias and pass cell from schematics | missed |
| `shutdown_peak` (project) | Peak VOUT after EN falls, no load, CL 0 and 100 pF | at most 0.936 | 0.9007 | 0.9018 | 0.9023 | V | fast, 0 mA, CL 0, 85 C | extracted core, bias and pass cell from schematics | met |
| `phase_margin_handover` (project) | Phase margin through the handover, RANGE=1, 0.25 to 10 mA, CL 0, 30 and 100 pF | at least 45 | 46.87 | 54.29 | 87.77 | deg | slow, RANGE=1, 0.25 mA, CL 100 pF | extracted core, bias and pass cell from schematics | met |
| `function_ripple` (project) | Peak-to-peak VOUT at each settled level of the operating sequence, CL 0 and 100 pF | at most 2 | 0.07180 | 0.1486 | 0.1486 | mV | typical, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `ringing_full` (project) | Peak-to-peak VOUT 300 to 500 ns after a 20 uA, 1 us load pulse, RANGE=1, 0, 0.5 and 20 mA, CL 0 and 100 pF | at most 2 | 0.005400 | 1.282 | 1.926 | mV | fast, RANGE=1, 0 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `ringing_economy` (project) | Peak-to-peak VOUT 300 to 500 ns after a 20 uA, 1 us load pulse, RANGE=0, 0 and 2 mA, CL 0 and 100 pF | at most 2 | 0.04210 | 1.340 | 1.847 | mV | slow, RANGE=0, 0 mA, CL 100 pF, 85 C | extracted core, bias and pass cell from schematics | met |
| `load_step_undershoot_mismatch` (project) | Undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF, fixed-seed mismatch | at most 200 | 63.01 | 252.9 | 252.9 | mV | typical, RANGE=1, CL 100 pF, -20 C, sample 17 | extracted core, bias and pass cell from schematics | missed |
| `load_step_overshoot_mismatch` (project) | Overshoot, 10 to 0.1 mA in 1 us, RANGE=1, CL 100 pF, fixed-seed mismatch | at most 200 | 18.41 | 28.05 | 28.05 | mV | typical, RANGE=1, CL 100 pF, -20 C, sample 25 | extracted core, bias and pass cell from schematics | met |
| `load_step_undershoot_typical_vin` (project) | Undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.15 and 1.32 V | at most 200 | 94.61 | 161.1 | 161.1 | mV | typical, RANGE=1, CL 100 pF, -20 C, VIN 1.15 V | extracted core, bias and pass cell from schematics | met |
| `load_step_undershoot_slow_vin` (project) | Undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.32 V | at most 200 | 114.9 |  | 221.8 | mV | slow, RANGE=1, CL 100 pF, -20 C, VIN 1.32 V | extracted core, bias and pass cell from schematics | missed |
| `load_step_undershoot_fast_vin` (project) | Undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.15 V | at most 200 | 85.58 |  | 86.00 | mV | fast, RANGE=1, CL 100 pF, -20 C, VIN 1.15 V | extracted core, bias and pass cell from schematics | met |
| `load_step_overshoot_typical_vin` (project) | Overshoot, 10 to 0.1 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.15 and 1.32 V | at most 200 | 20.23 | 32.65 | 32.65 | mV | typical, RANGE=1, CL 100 pF, 85 C, VIN 1.15 V | extracted core, bias and pass cell from schematics | met |
| `load_step_overshoot_slow_vin` (project) | Overshoot, 10 to 0.1 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.32 V | at most 200 | 24.59 |  | 28.60 | mV | slow, RANGE=1, CL 100 pF, 85 C, VIN 1.32 V | extracted core, bias and pass cell from schematics | met |
| `load_step_overshoot_fast_vin` (project) | Overshoot, 10 to 0.1 mA in 1 us, RANGE=1, CL 100 pF, VIN 1.15 V | at most 200 | 21.21 |  | 32.90 | mV | fast, RANGE=1, CL 100 pF, 85 C, VIN 1.15 V | extracted core, bias and pass cell from schematics | met |
| `handover_mismatch` (project) | Load at which the master carries 10 %, RANGE=1, fixed-seed mismatch | 0.25 to 1 | 0.05000 | 0.05000 | 0.7014 | mA | typical, RANGE=1, -20 C, sample 3 | extracted core, bias and pass cell from schematics | missed |
| `phase_margin_onset` (project) | Phase margin at 0.9, 1.0, 1.2 and 1.5 times the handover that the deck's own sweep finds, RANGE=1, CL 0 and 100 pF | at least 45 |  |  |  | deg |  | extracted core, bias and pass cell from schematics | not run |
| `range_change_band` (project) | Largest distance of VOUT from 0.9 V while RANGE falls and rises, 0.1, 1 and 2 mA current load, CL 0 and 100 pF | at most 36 | 2.738 | 28.59 | 53.90 | mV | slow, 2 mA, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | missed |
| `range_change_band_resistive` (project) | Largest distance of VOUT from 0.9 V while RANGE falls and rises, 450 ohm load, CL 0 and 100 pF | at most 36 | 12.69 | 25.96 | 49.25 | mV | slow, 2 mA, CL 100 pF, -20 C, resistive=1 | extracted core, bias and pass cell from schematics | missed |
| `range_change_settling` (project) | Distance of VOUT from its settled level from 5 us after each RANGE edge, 0.1, 1 and 2 mA current load, CL 0 and 100 pF | at most 9 | 0.7248 | 1.825 | 8.024 | mV | slow, 2 mA, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `range_change_settling_resistive` (project) | Distance of VOUT from its settled level from 5 us after each RANGE edge, 450 ohm load, CL 0 and 100 pF | at most 9 | 0.8786 | 1.709 | 5.441 | mV | slow, 2 mA, CL 100 pF, -20 C, resistive=1 | extracted core, bias and pass cell from schematics | met |
| `enable_cycle_peak_full` (project) | Peak VOUT after EN rises from 20 ns, 100 ns, 1 us and 20 us low, RANGE=1, 1, 10 and 20 mA, CL 0 and 100 pF | at most 0.936 | 0.9071 | 0.9178 | 0.9220 | V | fast, RANGE=1, 20 mA, CL 0, 85 C | extracted core, bias and pass cell from schematics | met |
| `enable_cycle_peak_economy` (project) | Peak VOUT after EN rises from 20 ns, 100 ns, 1 us and 20 us low, RANGE=0, 1 mA, CL 0 and 100 pF | at most 0.936 | 0.9107 | 0.9164 | 0.9200 | V | fast, RANGE=0, 1 mA, CL 100 pF, -20 C | extracted core, bias and pass cell from schematics | met |
| `enable_cycle_floor_full` (project) | Lowest VOUT through the EN pulses, RANGE=1, 1, 10 and 20 mA, CL 0 and 100 pF | at least -0.05 | -0.0003382 | -0.0003101 | 1.147e-05 | V | fast, RANGE=1, 1 mA, CL 0, -20 C | extracted core, bias and pass cell from schematics | met |
| `enable_cycle_floor_economy` (project) | Lowest VOUT through the EN pulses, RANGE=0, 1 mA, CL 0 and 100 pF | at least -0.05 | -0.0003416 | -0.000313 | -3.222e-05 | V | fast, RANGE=0, 1 mA, CL 0, -20 C | extracted core, bias and pass cell from schematics | met |
| `supply_dip_peak` (project) | Peak VOUT after VIN returns from 5 us at 1.0 or 0.8 V, RANGE=1, 1 and 10 mA, CL 0 and 100 pF | at most 0.936 | 0.9045 | 1.132 | 1.137 | V | fast, RANGE=1, 1 mA, CL 0, 85 C, dip_v=0.8 | extracted core, bias and pass cell from schematics | missed |
| `overload_release_full` (project) | Largest distance of VOUT from 0.9 V after a 5 us overload to 30 mA ends, RANGE=1, 1 mA base, CL 0 and 100 pF | at most 200 | 57.78 | 103.3 | 180.5 | mV | slow, RANGE=1, 1 mA, CL 100 pF, 85 C, overload=0.03 | extracted core, bias and pass cell from schematics | met |
| `overload_release_economy` (project) | Largest distance of VOUT from 0.9 V after a 5 us overload to 5 mA ends, RANGE=0, 1 mA base, CL 0 and 100 pF | at most 200 | 12.64 | 53.98 | 118.6 | mV | slow, RANGE=0, 1 mA, CL 100 pF, -20 C, overload=0.005 | extracted core, bias and pass cell from schematics | met |
| `overload_recovery_full` (project) | Largest distance of VOUT from 0.9 V from 5 us after a 30 mA overload ends, RANGE=1, CL 0 and 100 pF | at most 36 | 0.3738 | 0.7318 | 0.9877 | mV | fast, RANGE=1, 1 mA, CL 100 pF, 85 C, overload=0.03 | extracted core, bias and pass cell from schematics | met |
| `overload_recovery_economy` (project) | Largest distance of VOUT from 0.9 V from 5 us after a 5 mA overload ends, RANGE=0, CL 0 and 100 pF | at most 36 | 0.3771 | 0.5809 | 0.8217 | mV | slow, RANGE=0, 1 mA, CL 0, 85 C, overload=0.005 | extracted core, bias and pass cell from schematics | met |
| `model_unity_gain` (project) | Unity-gain frequency that the model takes from the loop gain at 0.1 mA, RANGE=1, 100 pF | 600000 to 1.6e+06 | 6.778e+05 | 9.21e+05 | 1.314e+06 | Hz | slow | model against extracted core | met |
| `model_undershoot` (project) | The model's own undershoot, 0.1 to 10 mA in 1 us, RANGE=1, CL 100 pF | at most 200 | 65.78 | 101.7 | 131.7 | mV | slow | model against extracted core | met |
| `light_load_band` (project) | Largest distance of VOUT from 0.9 V over the last 5 us of 20 us after a 20 uA kick, RANGE=1, 0 and 0.25 mA, CL 0 and 100 pF, fixed-seed mismatch | at most 36 | 0.06700 | 5.771 | 5.771 | mV | typical, RANGE=1, 0 mA, CL 0, 27 C, sample 10 | extracted core, bias and pass cell from schematics | met |
| `light_load_ripple` (project) | Peak-to-peak VOUT over the last 5 us of 20 us after a 20 uA kick, RANGE=1, 0 and 0.25 mA, CL 0 and 100 pF, fixed-seed mismatch | at most 2 | 0.09100 | 0.4687 | 0.4687 | mV | typical, RANGE=1, 0 mA, CL 0, 27 C, sample 3 | extracted core, bias and pass cell from schematics | met |
| `light_load_band_sample` (project) | Largest distance of VOUT from 0.9 V over the last 5 us of 20 us after a 20 uA kick, RANGE=1, no load, CL 0, -20 C, fixed-seed mismatch up to sample 152 | at most 36 | 0.2215 | 5.634 | 5.634 | mV | typical, RANGE=1, 0 mA, CL 0, -20 C, sample 10 | extracted core, bias and pass cell from schematics | met |
| `light_load_ripple_sample` (project) | Peak-to-peak VOUT over the last 5 us of 20 us after a 20 uA kick, RANGE=1, no load, CL 0, -20 C, fixed-seed mismatch up to sample 152 | at most 2 | 0.3284 | 0.4445 | 0.4445 | mV | typical, RANGE=1, 0 mA, CL 0, -20 C, sample 125 | extracted core, bias and pass cell from schematics | met |
| `light_load_band_slow_sample` (project) | Largest distance of VOUT from 0.9 V over the last 5 us of 20 us after a 20 uA kick, RANGE=1, no load, CL 0 and 100 pF, -20 C, fixed-seed mismatch up to sample 125 at the slow corner | at most 36 | 0.1465 |  | 58.07 | mV | slow, RANGE=1, 0 mA, CL 0, -20 C, sample 116 | extracted core, bias and pass cell from schematics | missed |
| `light_load_ripple_slow_sample` (project) | Peak-to-peak VOUT over the last 5 us of 20 us after a 20 uA kick, RANGE=1, no load, CL 0 and 100 pF, -20 C, fixed-seed mismatch up to sample 125 at the slow corner | at most 2 | 0.2384 |  | 98.99 | mV | slow, RANGE=1, 0 mA, CL 0, -20 C, sample 116 | extracted core, bias and pass cell from schematics | missed |
| `vout_economy_mismatch` (project) | VOUT untrimmed, RANGE=0, 2 mA, CL 0 and 100 pF, -20 C, fixed-seed mismatch at the slow corner | 0.864 to 0.936 |  |  |  | V |  | extracted core, bias and pass cell from schematics | not run |

Every phase-margin figure is the worst of three readings of the same AC runs, and at the four worst points the damping of the least-damped closed-loop pair sets it:

| Point | Damping ratio | Pair | Margin | Sense probe | Inner probe |
|---|---|---|---|---|---|
| fast, RANGE=0, 0 mA, CL 0, -20 C | 0.436 | 14.5 MHz | 46.4 deg | 87.6 deg | 47.8 deg |
| slow, RANGE=1, 0.5 mA, 100 pF, 85 C | 0.439 | 4.63 MHz | 46.7 deg | 92.3 deg | 56.0 deg |
| fast, RANGE=1, 0 mA, CL 0, -20 C | 0.440 | 14.5 MHz | 46.7 deg | 87.5 deg | 47.8 deg |
| slow, RANGE=1, 0.25 mA, 100 pF | 0.441 | 4.47 MHz | 46.9 deg | 92.9 deg | 55.8 deg |

No point lies below a damping ratio of 0.42. Nine miss the architecture's design targets (0.55 at typical, 0.48 elsewhere), the least 0.436 (fast, RANGE=0, no load, CL 0, -20 C). Four points show no complex pair that two fit orders agree on, and the pairs that one order found there have damping ratios of 0.81 to 0.99. The ringing rows read the residue of a 20 uA pulse 300 to 500 ns after it ends. At no load VOUT falls through the whole window from a 5 to 7 mV overshoot, so the figure is the tail of the loop's own settling and not a ring inside the window. The core's own row, core_gain (at least 40 dB, from FB to GATE_SLAVE at 10 Hz with the pass cell and 100 pF as load), is judged on the extracted core by `signoff run signoff/didcot_core.toml`, whose last line was `SIGNOFF PASS didcot_core: 6 passed; not applicable: lef, rebuilt, goals`, with drc and lvs passed and both layout faults caught. `make crossings` was not rerun on this release; its last run (ffd4797, schematic) is in the design notes.

The loop-gain bench reads the loop at three places and fits one closed-loop transfer. The sense probe breaks it at SENSE with a voltage and a current injection, as planned. The inner probe injects a voltage at DRIVE, between the error amplifier's output and the inputs of both second stages, with SENSE opened at AC by a large inductor, so that it sees the Miller loop through Cm, the push-pull stage and the slave, and the master path. Phase is unwrapped and -180 degree crossings are counted net, and a probe whose gain is still 1 or more at 1 GHz gives no margin. The voltage run of the sense probe also gives the transfer from SENSE to VOUT with the loop closed, whose poles are the loop's own. scripts/damping_fit.tcl fits it at orders 10, 12 and 14 (relaxed vector fitting, unstable poles left where they fall) and keeps the pairs up to 500 MHz that carry at least 1 % of the transfer and that a second order finds within 5 % in frequency and 0.03 in damping. The least damped of them gives the margin of the second-order loop with the same damping, atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), so 0.42 reads 45 degrees and a growing pair a negative margin. The figure is the worst of the two probes' margins and that margin, and a fit that does not decide leaves no figure. A general return ratio at DRIVE with SENSE closed, from two more injections, is printed beside them as drive_phase_margin_deg for information. It reads 43.5 to 44.5 degrees at the slow points at 0.25 and 0.5 mA with 100 pF, where the pair's damping is 0.43 to 0.48, so it ranks those points as the fit does but reads about 2 degrees lower. At the 22 points with no load (CL 0 and 100 pF) it reads near -400 degrees, because its phase rises through -180 degrees at high gain there and the crossing count assumes a stable open loop at that break.

## Plots

`make plots` runs scripts/plots.py, which simulates the points below with `signoff sim` and writes the datasheet's plots to doc/plots/. For the waveforms and the wide sweeps it copies the decks of signoff's runs, adds a `wrdata` line (the PSR deck also gets an AC sweep from 1 kHz to 100 MHz in place of its single point) and reruns them in ngspice, two at a time. The core is simulated from its extracted layout and the bias and the pass cell from their schematics, as in the Results. The plots are generated, and each names its bench, corner and commit in a footnote. The typical points run at the typical corner's own 27 C (`--at temp=27`), whereas the rows run at -20 and 85 C, so those plots do not show the figures of the typical column above. The target installs matplotlib into a virtual environment under build/ and is not part of CI. The committed plots were not remade for the event release. The pass that made them (commit 0080513, the damping release's circuit, with a new virtual environment) took about 25 minutes of wall time on two cores while other simulations ran beside it, longer than before because the load-step rows over the mismatch samples now run with the typical points.

| Plot | Content |
|---|---|
| loop_gain.png | Loop-gain magnitude and phase at both probes, at the worst points of phase_margin_full and phase_margin_economy over every corner. The legend gives each row's figure, which the damping of the least-damped closed-loop pair sets at both points. |
| phase_margin_load.png | Phase margin against load for each corner and CL, from phase_margin_full and phase_margin_handover at RANGE=1 and from phase_margin_economy at RANGE=0. |
| load_step.png | VOUT through the 0.1 to 10 mA load step and back (RANGE=1, 100 pF, typical), with the testbench's settled-level windows and its undershoot and overshoot search windows marked. |
| psr.png | Supply rejection from 1 kHz to 100 MHz at 10 mA and RANGE=1, at every corner at -20 and 85 C with CL 0 and 100 pF, against the specification's limit at 100 kHz. |
| noise.png | Output noise density from 10 kHz to 1 MHz at 1 mA and typical, for both ranges and both CL, with the reference excluded. |
| startup.png | VOUT and EN through start-up from EN at 1 mA, RANGE=1 and typical, with CL 0 and 100 pF. |
| vout_mismatch.png | Histogram of VOUT at no load over the 30 fixed-seed mismatch samples of each range (row vout_mismatch). |

The picture of the core's layout stays doc/didcot_core_layout.png, made by `make layout-png`.

## Sign-off cost

The light-load release's `signoff run signoff/didcot_rail.toml -j 8` on commit 93fc982 took 3,414 s for its spec check and 106 s for its two planted faults, 58 min 41 s of wall time and 462 CPU-minutes of user time (`/usr/bin/time -v`) in 1,109 runs, with at most 172 MB resident and no other simulation on the machine. The time of each bench below is the sum over its runs of the time from writing the deck to the last file of its folder, one ngspice thread a run and eight runs on eight cores, so it stands for CPU time; the sum is 453 minutes. Most of a run's time goes into the 50 ps windows. The light_load bench takes over a third of the whole: 362 runs of 20 us each, 240 over the 30 samples and 122 more up to sample 152, since signoff runs the samples that the two sets share once. The row vout_economy_mismatch, added after that run, adds 60 output_voltage runs at slow, -20 C, RANGE=0, 2 mA, which took 17.9 CPU-minutes in the CI run on commit f71b971, the longest 30 s. The six `*_vin` load_step rows, added after that, share 8 load_step runs, which took 6.6 CPU-minutes in the CI run below, the longest 51 s. The whole CI run (`.ci/run` on a clean clone of commit 33f9f05 with an empty HOME) took 3,281 s, 54 min 41 s, of which 3,131 s were the regulator's spec check, so it is still well over the 30 minutes that the project allows itself on 8 cores.

| Bench | Runs | CPU-minutes | Longest run (s) |
|---|---|---|---|
| light_load | 362 | 169.0 | 43 |
| ringing | 60 | 43.7 | 51 |
| load_step | 36 | 35.2 | 72 |
| output_voltage | 120 | 34.6 | 25 |
| loop_gain | 162 | 30.8 | 19 |
| range_change | 48 | 28.6 | 48 |
| enable_cycle | 48 | 23.2 | 37 |
| startup | 48 | 17.1 | 28 |
| function | 14 | 15.9 | 76 |
| supply_dip | 48 | 13.9 | 23 |
| noise | 24 | 9.8 | 32 |
| overload | 24 | 7.5 | 25 |
| model | 3 | 6.6 | 141 |
| shutdown | 12 | 5.2 | 28 |
| supply_ramp | 12 | 4.2 | 24 |
| psr | 12 | 4.1 | 23 |
| handover | 66 | 2.3 | 5 |
| quiescent | 4 | 1.3 | 24 |
| load_regulation | 6 | 0.3 | 4 |

The two light_load rows at slow, -20 C add 250 light_load runs. The run on commit 2c1a0ca that the table of results comes from took 5,623 s for its spec check and 130 s for its two planted faults, 95 min 55 s of wall time and 753 CPU-minutes of user time (the shell's `time`), and six other short simulations ran beside it for about a minute.

The project's own tests cover the measurements that the testbenches make (known answers, worst values in both orders, dead or garbled inputs, ringing windows and aborted sweeps), the loop-margin script and the damping fit (two pairs of damping 0.22 and 0.6 in both orders, one pair of 0.5, a growing pair and a growing real pole, a doublet beside a real pair, a transfer no order fits, and garbled inputs). One test, an inner probe whose open loop is itself unstable, is a listed miss for the probes alone: the net crossing count misreads such a loop. With that loop's own closed-loop transfer in the fitted column, the whole figure is negative, and a second test holds that case.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf cells, and the symbols of the leaves and of the macro didcot_rail |
| spice/ | the two SPICE levels, didcot_core and didcot_rail |
| benches/ | the testbenches named by the locked limits, the ringing bench, block benches under blocks/, the model bench's testbenches and the model's records under model/, and the step-bound instrument under instruments/ |
| model/ | the Verilog-A model and its generated parameter cards at each corner |
| layout/ | the Magic scripts of the core and its three blocks, and their shared drawing procedures |
| scripts/ | netlisting, the loop-margin script, the model bench with its measurements, the model's cards and records, and the datasheet's table (Tcl), the layout picture (Python, KLayout) and the datasheet's plots (Python, matplotlib) |
| signoff/ | the locked limits, the two configurations (the regulator and the drawn core) and the pending list |
| tests/ | measurement cases, Tcl unit tests and planted faults |
| doc/ | the datasheet with its generated table of electrical characteristics and its plots under plots/, the model's records, design notes, the design review and the layout picture |

The references are "A Fully Integrated Low-Dropout Regulator with Improved Load Regulation and Transient Responses" (Micromachines 13, 2022), Sections 2.2 to 2.4, for the ATPS and the master-slave pass pair, and "Design of High-Robustness LDO Regulator With Floating SCR Based ESD Protection Circuit Using High Gain Buffer" (IEEE Access, 2024) for load-transient figures of merit.
