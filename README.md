# didcot-rail

didcot-rail is a capacitor-less, low-noise 0.9 V LDO hard macro in IHP SG13G2 for the clock-recovery and VCO rail of an optical-link transceiver. It regulates VIN of 1.15 to 1.32 V down to 0.9 V for loads of 0 to 20 mA into 0 to 100 pF of on-chip rail capacitance. A PMOS-input error amplifier drives a gm-boosting push-pull stage for the slave pass device and an adjustable-threshold push-pull stage (ATPS) for the master, so the loop keeps three stages over the whole load range. The ATPS turns the master on near 0.5 mA in the full range (RANGE=1) and holds it off in the economy range (RANGE=0, up to 2 mA). This release is the whole regulator on transistors, judged at every corner, with the typical corner as its first goal.

```
 VREF -(RC)-> INN +-----------+ EA_OUT  +-----------+ GATE_SLAVE  +------------+
                  |   error   +----+--->| push-pull +------------>| slave pass +--+
 FB ------------> | amplifier |    |    +-----------+             +------------+  |
            INP   +-----------+    |    +-----------+ GATE_MASTER +------------+  +--> VOUT
                                   +--->| ATPS, I0  +------------>| master pass+--+
                                   |    +-----------+      |      +------------+  |
                                   +------ Cm 4.1 pF ------+--- Cmaster 2 pF -----+
 SENSE --> rppd divider, 4 units over 5 --> FB        bias (beta multiplier) --> IBIAS_EA, IBIAS_PP, IBIAS_ATPS
```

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

- `make sim` writes the leaf netlists from the xschem schematics and runs the function testbench at the typical corner.
- `make test` writes the netlists, prints signoff/pending, runs `signoff run` on each configuration in signoff/ and then the project's own tests, which end with a line `N passed, N failed`.

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice 45, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending. `make stability-corners` sweeps the phase margin through the handover at the slow and fast corners. It is not part of CI, and it was not run for this release.

## Results

Every figure below comes from the schematic netlists simulated by `signoff run signoff/didcot_rail.toml` on this release, with no layout extracted. The typical column gives the worst value at the typical process corner (1.2 V) at -20 C and 85 C, or at 27 C where the row names the typical corner alone. The last column is the status over every corner. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | Typical | Every corner | Status |
|---|---|---|---|---|
| phase_margin_full | at least 45 deg | -38.2 deg | -179.1 deg | open |
| phase_margin_economy | at least 45 deg | -37.4 deg | -71.5 deg | open |
| load_step_undershoot | at most 200 mV | 15.6 mV | 19.2 mV | met |
| load_step_overshoot | at most 200 mV | 19.5 mV | 34.2 mV | met |
| output_noise | at most 200 uVrms | 83.0 uVrms | 94.4 uVrms | met |
| output_noise_stretch | at most 120 uVrms | 83.0 uVrms | 94.4 uVrms | met (stretch) |
| psr | at most -20 dB | -42.7 dB | -37.7 dB | met |
| psr_stretch | at most -28 dB | -42.7 dB | -37.7 dB | met (stretch) |
| load_regulation | at most 0.3 mV/mA | 0.089 mV/mA | 0.112 mV/mA | met |
| vout | 0.864 to 0.936 V | 0.8993 to 0.9004 V | 0.8990 to 0.9007 V | met |
| vout_full_load | 0.864 to 0.936 V | 0.8986 V | 0.8980 V | met |
| vout_mismatch | 0.864 to 0.936 V | 56 of 60 samples printed, all within | | open |
| iq_economy | at most 40 uA | 25.2 uA | typical only | met |
| iq_full | at most 80 uA | 26.4 uA | typical only | met |
| function_typical | at most 36 mV | 1.22 mV | typical only | met |
| function_corners | at most 36 mV | 1.38 mV | 2.01 mV | met |
| startup_enable | at most 50 us | 1.71 us | 2.03 us | met |
| startup_supply_ramp | 0.864 to 0.936 V | 0.8998 V | 0.8998 to 0.9002 V | met |
| model_undershoot_error | at most 25 % | no model yet | | open |
| startup_peak (project) | at most 0.936 V | 0.9004 V | 0.9007 V | met |
| handover (project) | 0.25 to 1 mA | 0.45 to 0.6 mA | no crossing at fast, 85 C | open |
| shutdown_peak (project) | at most 0.936 V | 0.916 V | 0.949 V | open |
| phase_margin_handover (project) | at least 45 deg | -51.4 deg | typical only | open |

The loop-gain bench reads the loop at two places: at SENSE, as planned, and between the pass drains and the node that joins Cm, SENSE and the load, where the Miller loop through the push-pull stage and the slave is seen as well. The phase-margin rows take the worse of the two. At SENSE alone every phase-margin point of the two locked rows reads at least 51 degrees at the typical corner, but with no rail capacitance the Miller loop is unstable at light load, which a transient confirms, so those rows are open. The design notes give the history.

The project's own tests cover the measurements that the testbenches make (known answers, worst values in both orders, and dead or garbled inputs) and the loop-margin script. The whole `signoff run` took 3 min 56 s under `taskset -c 0,1` on an earlier commit of this release, before the ATPS keep current was raised to 4 uA.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf cells |
| spice/ | the two SPICE levels, didcot_core and didcot_rail |
| benches/ | the testbenches named by the locked limits, and block benches under blocks/ |
| scripts/ | netlisting and the loop-margin script (Tcl) |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement cases, Tcl unit tests and planted faults |
| doc/ | design notes and the design review |

The references are "A Fully Integrated Low-Dropout Regulator with Improved Load Regulation and Transient Responses" (Micromachines 13, 2022), Sections 2.2 to 2.4, for the ATPS and the master-slave pass pair, and "Design of High-Robustness LDO Regulator With Floating SCR Based ESD Protection Circuit Using High Gain Buffer" (IEEE Access, 2024) for load-transient figures of merit.
