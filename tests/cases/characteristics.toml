include = "tests/cases/characteristics.limits.toml"

[[spec]]
name = "peak"
figure = "startup.peak_vout_v"
max = 0.936
unit = "V"
about = "Peak VOUT after EN rises"
