kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.15
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 200
unit = "mV"
about = "Undershoot, 0.1 to 10 mA in 1 us"
at = {temp = [-20, 85], range_pin = 1, cload = 100e-12}

[[spec]]
name = "margin"
figure = "loop_gain.phase_margin_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "level"
figure = "output_voltage.vout_v"
min = 0.864
max = 0.936
unit = "V"
samples = 3
about = "VOUT, fixed-seed mismatch"

[[spec]]
name = "noise_stretch"
figure = "noise.output_noise_uvrms"
max = 120
unit = "uVrms"
stretch = true
about = "Output noise, stretch"

[[spec]]
name = "model_error"
figure = "model.undershoot_error_pct"
max = 25
unit = "%"
about = "Model against transistors"
