# BTI shifts worked by hand from the default model parameters
#
# D = 4e-3 nm^-2 and s = 9000 mV nm^2, so s * D = 36 mV is the shift at full occupancy.
# Every time constant is a multiple of tau_el, so both effective rates are a factor over tau_el:
#   1/tau_c* = (DF / 0.01 + (1 - DF) / 100) / tau_el = capture / tau_el
#   1/tau_e* = (DF / 100 + (1 - DF) / 1) / tau_el = emission / tau_el
# and P_C = A * (1 - exp(-t * (capture + emission) / tau_el)) with A = capture / (capture + emission).
# Corners use mu_PV = 0 and sigma_PV = 10 mV.

[nmos_ten_years]
# kit NMOS at input duty 0.5
time = "10y"
time_s = 3.156e8
duty = 0.5
width_nm = 420.0
length_nm = 150.0

# capture = 0.5 / 0.01 + 0.5 / 100 = 50.005
# emission = 0.5 / 100 + 0.5 / 1 = 0.505
# A = 50.005 / 50.51 = 0.9900020
capture = 50.005
emission = 0.505

# The slowest defect (tau_el = 1e9 s) has t * 50.51 / tau_el = 15.94, and exp(-15.94) = 1.2e-7.
# The log10(tau_el) density at 9 is phi(3) / (3 * 0.9973) = 1.48e-3 per decade, and the
# exponential falls by e every 1 / (15.94 * ln 10) = 0.027 decade, so the unsaturated tail
# takes about 1.2e-7 * 1.48e-3 * 0.027 = 5e-12 off A. p_bar = A to every digit kept here.
p_bar = 0.990002

# mean = 36 * 0.990002 = 35.6401 mV
# eta = 9000 / (420 * 150) = 9000 / 63000 = 0.142857 mV
# sigma = sqrt(2 * 0.142857 * 35.6401) = sqrt(10.1829) = 3.1911 mV
mean_mv = 35.6401
eta_mv = 0.142857
sigma_mv = 3.1911

# summed = 35.6401 + 3 * sqrt(10.1829 + 100) = 35.6401 + 3 * 10.49680 = 67.1305 mV
# stacked = (35.6401 + 3 * 3.1911) + (0 + 30) = 35.6401 + 9.5732 + 30 = 75.2133 mV
# process = 35.6401 + 0 + 30 = 65.6401 mV
summed_mv = 67.1305
stacked_mv = 75.2133
process_mv = 65.6401

[pmos_ten_years]
# kit PMOS held stressed the whole time (DF = 1). A reading with stressed and relaxed
# swapped gives A = 0.01 / 1.01 here, so this case catches it where DF = 0.5 cannot.
time = "10y"
time_s = 3.156e8
duty = 1.0
width_nm = 1000.0
length_nm = 150.0

# capture = 1 / 0.01 = 100, emission = 1 / 100 = 0.01
# A = 100 / 100.01 = 0.99990001
# t * 100.01 / 1e9 = 31.56 at the slowest defect and exp(-31.56) = 2e-14, so p_bar = A.
capture = 100.0
emission = 0.01
p_bar = 0.9999000

# mean = 36 * 0.9999000 = 35.9964 mV
# eta = 9000 / (1000 * 150) = 0.06 mV
# sigma = sqrt(2 * 0.06 * 35.9964) = sqrt(4.31957) = 2.0784 mV
mean_mv = 35.9964
eta_mv = 0.06
sigma_mv = 2.0784

# summed = 35.9964 + 3 * sqrt(4.31957 + 100) = 35.9964 + 3 * 10.21370 = 66.6375 mV
# stacked = (35.9964 + 3 * 2.0784) + 30 = 35.9964 + 6.2351 + 30 = 72.2315 mV
# process = 35.9964 + 30 = 65.9964 mV
summed_mv = 66.6375
stacked_mv = 72.2315
process_mv = 65.9964

[nmos_one_second]
# kit NMOS at DF = 0.5 after one second, far from saturation. A and the rate factor are those
# of nmos_ten_years. P_C is near A for tau_el well below 50.51 s and near 50.51 * A / tau_el
# above it, so p_bar is roughly A * P(log10 tau_el < 1.7), about 0.7. The test integrates
# p_bar with its own midpoint sum.
time = "1s"
time_s = 1.0
duty = 0.5
width_nm = 420.0
length_nm = 150.0
capture = 50.005
emission = 0.505
eta_mv = 0.142857
