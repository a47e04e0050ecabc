* didcot_core: error amplifier, push-pull stage, ATPS and Miller capacitors
* EA_OUT (the error amplifier and Cm) and DRIVE (the inputs of the push-pull stage and the ATPS)
* are separate ports, joined by the macro, so the loop-gain bench can break every loop at one wire
.subckt didcot_core VIN VSS VOUT VREF FB GATE_SLAVE GATE_MASTER IBIAS_EA IBIAS_PP IBIAS_ATPS EN RANGE EA_OUT DRIVE
xea VIN VSS FB VREF EA_OUT IBIAS_EA EN READY didcot_error_amp

* both gates stay at VIN until the clamp has brought EA_OUT back to its working level
xpp VIN VSS DRIVE GATE_SLAVE IBIAS_PP READY RANGE didcot_push_pull
xatps VIN VSS DRIVE GATE_MASTER IBIAS_ATPS READY RANGE didcot_atps

* 7.2 pF, the most that keeps 0.6 MHz of unity gain at slow and the late no-load ringing under
* 2 mV; eight units, as a MIM plate is at most 30 um, with the top plates on the high-impedance node
xcm EA_OUT VOUT cap_cmim w=24.3u l=24.3u m=8
.ends
