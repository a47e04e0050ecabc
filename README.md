# didcot-rail

didcot-rail is a capacitor-less, low-noise 0.9 V LDO hard macro in IHP SG13G2 for the clock-recovery and VCO rail of an optical-link transceiver. It regulates VIN of 1.15 to 1.32 V down to 0.9 V for loads of 0 to 20 mA into 0 to 100 pF of on-chip rail capacitance. A PMOS-input error amplifier drives a gm-boosting push-pull stage for the slave pass device and an adjustable-threshold push-pull stage (ATPS) for the master, so the loop keeps three stages over the whole load range. The ATPS turns the master on near 0.5 mA in the full range (RANGE=1) and holds it off in the economy range (RANGE=0, up to 2 mA). The core (error amplifier, push-pull stage, ATPS and the capacitors Cm and Cmaster) is drawn in Magic, and the stability and load-step rows, with every other row of the regulator, are simulated on its extracted netlist. The bias and the pass cell are not drawn yet and are simulated from their schematics.

The integrator's reference is the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

```
 VREF -(RC)-> INN +-----------+ EA_OUT  +-----------+ GATE_SLAVE  +------------+ SLAVE_OUT
                  |   error   +----+--->| push-pull +----+------->| slave pass +----+--> Cint 40 pF
 FB ------------> | amplifier |    |    | + boost   |    |        +------------+    |
            INP   +-----------+    |    +-----------+    +-- load-tracking diode   |
                                   |    +-----------+ GATE_MASTER +------------+    +--> VOUT
                                   +--->| ATPS, I0, +------------>| master pass+----+
                                   |    | COMPARE   |      |      +------------+    |
                                   |    | gate caps |      +---- Cmaster 2 pF ------+
                                   |    +-----------+                               |
                                   +---------------- Cm 7.2 pF ---------------------+
 SENSE --> rppd divider, 4 units over 5 --> FB        bias (beta multiplier) --> IBIAS_EA, IBIAS_PP, IBIAS_ATPS
```

Cint (six cap_cmim units) sets a floor under the rail capacitance, and the diode-connected PMOS at GATE_SLAVE, a 1:80 replica of the slave, lowers the push-pull gain as the load rises. COMPARE, the ATPS's internal node, is loaded by twelve NMOS gate capacitors that are small while the master is off and large once it conducts, so the master path is slow in small signal and fast in a load step. The boost branch of the push-pull stage has a 3 pF capacitor that is switched in at RANGE=0 only.

## Layout

![didcot_core layout](doc/didcot_core_layout.png)

The drawn core measures 25,494 um2 (signoff's area of didcot_core) against the about 0.03 mm2 of the architecture's Budgets. The three blocks sit in a row at the bottom: the push-pull stage, mirrored so that GATE_SLAVE leaves at the core's left edge, with its 3 pF boost capacitor beside its transistors, then the error amplifier, mirrored so that its NMOS row faces those capacitors, then the ATPS with its twelve gate capacitors. Above them a channel of metal3 tracks, one for each port, carries every connection between blocks, and each track runs only from its pin to its farthest drop. GATE_SLAVE has the lowest track with VSS between it and DRIVE, since 44 fF of wiring on GATE_SLAVE, 10 fF of it to DRIVE across the push-pull stage, cost 8 degrees of phase margin in the first placement. Cm (eight cap_cmim units of 24.3 um) and Cmaster (four of 18.1 um) lie above the channel, bottom plates on VOUT and top plates on EA_OUT and GATE_MASTER.

The error amplifier's input pair is a cross-quad of 11-finger halves with a dummy finger at both ends of each row. The mirrors that set the stage ratios are drawn from identical units with the diode in the middle or interdigitated: the push-pull stage's pull-up and pull-down mirrors (two units, diode, two units), its boost pull-down (twelve units, diode, twelve units) and its reference row (the boost reference, four reference units and the diode, all 2u/2u), and the ATPS's pull-down mirror (four units, diode, four units) and its PMOS mirror from IBIAS. Every NMOS row has its own substrate tie, and the n-wells are tied to VIN. The picture is made by `make layout-png` (KLayout's Python module) and is generated.

The macro's estimated wire loads on GATE_SLAVE, GATE_MASTER, FB and VOUT stand for the routes from the core to the pass cell and stay; none stood for wiring inside the core, which now comes from the extraction.

The core's SPICE level has two more ports than the architecture's table: EA_OUT (the error amplifier's output and Cm) and DRIVE (the inputs of the push-pull stage and the ATPS). The macro ties them. The layout keeps them apart, so the loop-gain bench can break every loop at one wire on the extracted core as it does on the schematic.

The capacitor plates of the whole macro, summed from the schematics, take 36,158 um2 of MIM: Cint 26,934, Cm 4,724, the boost capacitor 1,971, Cmaster 1,310 and the feedback divider's feed-forward capacitor 1,218 (Cm, the boost capacitor and Cmaster are now in units no wider than 30 um). The pass cell and the bias are not drawn yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | input supply and pass-device source |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 0.9 V | regulated rail |
| SENSE | input | 0.9 V | top of the feedback divider, tied to VOUT at the load |
| VREF | input | 0.5 V | reference, driven through an RC low-pass |
| EN | input | CMOS, VIN domain | high enables the macro |
| RANGE | input | CMOS, VIN domain | 0 economy (0 to 2 mA), 1 full (0 to 20 mA) |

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
| 20 uA, 1 us load pulse, 50 ps steps from the pulse to the end, peak to peak 300 to 500 ns after it | ringing |
| unwrapped phase on both probes, net -180 degree crossings at a gain of 1 or more, no margin where the gain is still 1 or more at 1 GHz | loop_gain |
| a figure only where the swept load reached its last value; the handover as a bound where it lies outside the sweep | load_regulation, handover |

## Results

The extracted column comes from `signoff run signoff/didcot_rail.toml -j 5` on commit c46022c (the model release), with the core simulated from the netlist that signoff extracts from its layout (capacitance only) and the bias and the pass cell from their schematics. Signoff labels such a mixed run "schematic" in its tables. The circuit is that of the drawn core release, and every transistor figure of that release's run was read again unchanged. The run's last line was `SIGNOFF FAIL didcot_rail (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with 26 of 28 items of the spec check passed and both planted faults caught. Its two failures were the open handover row and the pending row of model_undershoot_error, under which nothing failed any more, so the row was taken out of signoff/pending. The model rows compare the behavioural model with the same extracted netlists at each corner's own temperature. The schematic column is the run of the compensation release (commit ffd4797, `signoff run signoff/didcot_rail.toml -j 2`), whose circuit had the push-pull reference as one 8u finger and Cm at 8.1 pF in one plate. The design notes give the phase margin of every point on both netlists of the drawn core release. Each figure is the worst over every corner with the point that set it; the typical column of the extracted run gives the worst at the typical process corner (1.2 V). The datasheet's table of electrical characteristics is generated from the same run (`make characteristics`). Rows marked open are listed in signoff/pending with their reason. Every point gave a figure.

| Row | Limit | Schematic, ffd4797 | Extracted, typical | Extracted, every corner, and where | Status |
|---|---|---|---|---|---|
| phase_margin_full | at least 45 deg | 45.2 deg | 52.8 deg, inner probe (0 mA, CL 0, -20 C) | 47.7 deg, inner probe (slow, 0.5 mA, 100 pF, -20 C) | met |
| phase_margin_economy | at least 45 deg | 50.9 deg | 52.6 deg, inner probe (0 mA, CL 0, -20 C) | 50.6 deg, inner probe (fast, 0 mA, CL 0, -20 C) | met |
| load_step_undershoot | at most 200 mV | 102.6 mV | 171.6 mV | 171.6 mV (typical, -20 C) | met |
| load_step_overshoot | at most 200 mV | 52.1 mV | 40.9 mV | 51.7 mV (slow, 85 C) | met |
| output_noise | at most 200 uVrms | 132.1 uVrms | 122.5 uVrms | 132.3 uVrms (slow, RANGE=0, 1 mA, 100 pF, 85 C) | met |
| output_noise_stretch | at most 120 uVrms | 132.1 uVrms | 122.5 uVrms | 132.3 uVrms | missed (stretch, gates nothing) |
| psr | at most -20 dB | -31.8 dB | -37.8 dB | -32.7 dB (slow, 10 mA, 100 pF, 85 C) | met |
| psr_stretch | at most -28 dB | -31.8 dB | -37.8 dB | -32.7 dB | met (stretch) |
| load_regulation | at most 0.3 mV/mA | 0.135 mV/mA | 0.132 mV/mA | 0.144 mV/mA (slow, 85 C) | met |
| vout | 0.864 to 0.936 V | 0.8977 to 0.9018 V | 0.8988 to 0.9015 V | 0.8978 to 0.9021 V | met |
| vout_full_load | 0.864 to 0.936 V | 0.8984 to 0.8995 V | 0.8990 to 0.8991 V | 0.8984 to 0.8995 V | met |
| vout_mismatch | 0.864 to 0.936 V | 0.8984 to 0.9039 V | 0.8984 to 0.9052 V, fixed-seed samples | typical only | met |
| iq_economy | at most 40 uA | 34.96 uA | 36.13 uA | typical only | met |
| iq_full | at most 80 uA | 42.12 uA | 43.11 uA | typical only | met |
| function_typical | at most 36 mV | 1.31 mV | 1.26 mV | typical only | met |
| function_corners | at most 36 mV | 2.31 mV | 1.40 mV | 2.22 mV (slow, CL 0, -20 C) | met |
| startup_enable | at most 50 us | 2.58 us | 1.64 us | 2.33 us (slow, CL 0, -20 C) | met |
| startup_supply_ramp | 0.864 to 0.936 V | 0.9004 to 0.9010 V | 0.9004 to 0.9007 V | 0.9004 to 0.9010 V | met |
| model_undershoot_error | at most 25 % | no model yet | 2.60 % (model 104.4 mV, transistors 101.8 mV, 27 C) | 7.50 % (fast, 85 C: model 71.8 mV, transistors 77.6 mV) | met |
| startup_peak (project) | at most 0.936 V | 0.9249 V | 0.9238 V | 0.9294 V (fast, RANGE=0, 1 mA, -20 C) | met |
| startup_floor (project) | at least -50 mV | -0.86 mV | -0.09 mV | -1.01 mV (slow, RANGE=1, 85 C) | met |
| handover (project) | 0.25 to 1 mA | 0.058 to 0.482 mA | 0.225 to 0.402 mA | 0.113 (slow, -20 C) to 0.662 mA (fast, 85 C) | open |
| shutdown_peak (project) | at most 0.936 V | 0.9020 V | 0.9016 V | 0.9021 V (fast, CL 0, 85 C) | met |
| phase_margin_handover (project) | at least 45 deg | 45.3 deg | 51.2 deg, inner probe (1.5 mA, 100 pF) | 47.1 deg, inner probe (slow, 1 mA, 100 pF) | met |
| function_ripple (project) | at most 2 mV | 0.145 mV | 0.150 mV | 0.150 mV (typical, 100 pF, -20 C) | met |
| ringing_full (project) | at most 2 mV | 1.998 mV | 1.333 mV | 1.926 mV (fast, 0 mA, 100 pF, 85 C) | met |
| ringing_economy (project) | at most 2 mV | 1.797 mV | 1.386 mV | 1.841 mV (slow, 0 mA, 100 pF, 85 C) | met |
| model_unity_gain (project) | 0.6 to 1.6 MHz | no model yet | 0.920 MHz | 0.676 (slow, -20 C) to 1.314 MHz (fast, 85 C) | met |
| model_undershoot (project) | at most 200 mV | no model yet | 104.4 mV | 154.2 mV (slow, -20 C) | met |

The sense probe's own margin is at least 56.1 degrees at every point of the extracted run (fast, RANGE=1, 0 mA, 100 pF, 85 C), so the inner probe sets every phase-margin figure above. The ringing rows read the residue of a 20 uA kick 300 to 500 ns after it ends; in a run at the worst point with nine Cm units, VOUT fell through the whole window from a 5 mV overshoot, so the figure is the tail of the loop's own settling and not a ring inside the window. The core's own row, core_gain (at least 40 dB, from FB to GATE_SLAVE at 10 Hz with the pass cell and 100 pF as load), reads 45.7 dB at worst (typical, 85 C) on the extracted core in `signoff run signoff/didcot_core.toml`, whose last line was `SIGNOFF PASS didcot_core: 6 passed; not applicable: lef, rebuilt, goals`, with drc and lvs passed, 747.7 fF of extracted wiring capacitance and both layout faults caught. `make crossings` was not rerun on the drawn core; its last run (ffd4797, schematic) is in the design notes.

The loop-gain bench reads the loop at two places. The sense probe breaks it at SENSE with a voltage and a current injection, as planned. The inner probe injects a voltage at DRIVE, between the error amplifier's output and the inputs of both second stages, with SENSE opened at AC by a large inductor, so that it sees the Miller loop through Cm, the push-pull stage and the slave, and the master path, without the right-half-plane pair that a break at the pass drains reads with SENSE closed. The local loops (the boost mirror, the ATPS's own loop, Cint and the tracking diode) stay closed at both. Phase is unwrapped and -180 degree crossings are counted net; a probe whose gain is still 1 or more at 1 GHz gives no margin. Each phase-margin figure in the table is the worse of the two probes, and the table names the probe that set it. A single break at DRIVE with SENSE closed, which no row uses, reads less at one point; signoff/pending lists it as drive_break_margin.

## Plots

`make plots` runs scripts/plots.py, which simulates the points below with `signoff sim` and writes the datasheet's plots to doc/plots/. For the waveforms and the wide sweeps it copies the decks of signoff's runs, adds a `wrdata` line (the PSR deck also gets an AC sweep from 1 kHz to 100 MHz in place of its single point) and reruns them in ngspice, two at a time. The core is simulated from its extracted layout and the bias and the pass cell from their schematics, as in the Results. The plots are generated, and each names its bench, corner and commit in a footnote. The typical points run at the typical corner's own 27 C (`--at temp=27`), whereas the rows run at -20 and 85 C, so those plots do not show the figures of the typical column above. The target installs matplotlib into a virtual environment under build/ and is not part of CI. The pass that made the committed plots (commit 70635b0, with build/plots and the virtual environment removed first) took 15 min 40 s of wall time and 30.5 CPU-minutes (`/usr/bin/time -v`) on two cores of a shared machine.

| Plot | Content |
|---|---|
| loop_gain.png | Loop-gain magnitude and phase at both probes, at the worst points of phase_margin_full and phase_margin_economy over every corner. |
| phase_margin_load.png | Phase margin against load for each corner and CL, from phase_margin_full and phase_margin_handover at RANGE=1 and from phase_margin_economy at RANGE=0. |
| load_step.png | VOUT through the 0.1 to 10 mA load step and back (RANGE=1, 100 pF, typical), with the testbench's settled-level windows and its undershoot and overshoot search windows marked. |
| psr.png | Supply rejection from 1 kHz to 100 MHz at 10 mA and RANGE=1, at every corner at -20 and 85 C with CL 0 and 100 pF, against the specification's limit at 100 kHz. |
| noise.png | Output noise density from 10 kHz to 1 MHz at 1 mA and typical, for both ranges and both CL, with the reference excluded. |
| startup.png | VOUT and EN through start-up from EN at 1 mA, RANGE=1 and typical, with CL 0 and 100 pF. |
| vout_mismatch.png | Histogram of VOUT at no load over the 30 fixed-seed mismatch samples of each range (row vout_mismatch). |

The picture of the core's layout stays doc/didcot_core_layout.png, made by `make layout-png`.

## Sign-off cost

The model release's `signoff run signoff/didcot_rail.toml -j 5` took 31 min 7 s of wall time and 146 CPU-minutes of user time (`time`) on a machine shared with other work: 1,706 s for its spec check and 160 s for its two planted faults. Its model bench runs once at each corner and took 70 to 86 s of wall time a corner in `signoff sim` runs. The drawn core release's run with `-j 6` took 1,429 s for its spec check. The table below comes from the run on commit ffd4797, under `taskset -c 0,1` with `-j 2`, took 44 min 33 s of wall time and 88.5 CPU-minutes (user and system time, from `/usr/bin/time -v`) in 438 runs, with at most 110 MB resident. The time of each bench below is the sum over its runs of the time from writing the deck to the last file of its folder, with two runs on two cores, so it stands for CPU time.

| Bench | Runs | CPU-minutes | Longest run (s) |
|---|---|---|---|
| ringing | 60 | 38.7 | 48 |
| output_voltage | 120 | 17.2 | 12 |
| function | 14 | 8.2 | 43 |
| startup | 48 | 6.6 | 10 |
| loop_gain | 114 | 5.0 | 4 |
| noise | 24 | 3.5 | 12 |
| load_step | 6 | 2.2 | 23 |
| supply_ramp | 12 | 2.0 | 10 |
| psr | 12 | 1.6 | 9 |
| shutdown | 12 | 1.5 | 8 |
| quiescent | 4 | 0.6 | 10 |
| load_regulation | 6 | 0.1 | 2 |
| handover | 6 | 0.1 | 1 |

The project's own tests cover the measurements that the testbenches make (known answers, worst values in both orders, dead or garbled inputs, ringing windows and aborted sweeps) and the loop-margin script. One test, an inner probe whose open loop is itself unstable, is a listed miss: the net crossing count misreads such a loop.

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
