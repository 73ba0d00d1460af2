# Literal test case of the variability model
# The sampler rows of signoff/devices.toml hold these figures of the smallest device (0.15 um by 0.13 um,
# A_G = 0.0195 um2) as numbers: eta = 0.0197 / 0.0195 = 1.01 mV for both polarities, and a time-zero
# sigma of 3.9 / sqrt(0.0195) = 27.9 mV for nMOS and 2.2 / sqrt(0.0195) = 15.8 mV for pMOS.

[variability.nmos]
A_vth_mV_um = 3.9
B_eta_mV_um2 = 0.0197
g0_mV = 3.31
m = 3.24
n = 0.2

[variability.pmos]
A_vth_mV_um = 2.2
B_eta_mV_um2 = 0.0197
g0_mV = 3.31
m = 3.24
n = 0.2

[missions.operating]
stress_supply = "operating"
duty = 0.5
ages_s = [31557600, 315576000]

[missions.nominal]
stress_supply = "nominal"
duty = 0.5
ages_s = [31557600, 315576000]

[sampler]
seed = 20261220
bench_devices = 1000000
bench_trap_means = [0.5, 5, 50]
