# Corner shifts of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 worked by hand
#
# The cell is one inverter, A to Y, with NMOS X0 and X3 (W 420 nm, L 150 nm) and PMOS X1, X2
# and X4 (W 1000 nm, L 150 nm). The NMOS is stressed while A is high and the PMOS while A is
# low, so an input duty d gives the NMOS DF = d and the PMOS DF = 1 - d.
#
# Model, as in bti_hand.toml:
#   s * D = 9000 * 4e-3 = 36 mV at full occupancy, eta = 9000 / (W * L)
#   capture = DF / 0.01 + (1 - DF) / 100, emission = DF / 100 + (1 - DF)
#   P_C = A * (1 - exp(-t * (capture + emission) / tau_el)), A = capture / (capture + emission)
#   p_bar is P_C averaged over log10(tau_el) ~ N(0, 3) cut at +-9, whose mass is 0.99730
#   mean = 36 * p_bar, sigma = sqrt(2 * eta * mean), summed = mean + 3 * sqrt(sigma^2 + 10^2)
# Ten years is 10 * 3.156e7 = 3.156e8 s.
#
# eta for the NMOS is 9000 / 63000 = 0.142857 mV and for the PMOS 9000 / 150000 = 0.06 mV.

cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

[nmos_10y_in50]
# DF 0.5: capture 50.005, emission 0.505, A = 0.990002, saturated at ten years
# mean = 36 * 0.990002 = 35.6401 mV, sigma^2 = 2 * 0.142857 * 35.6401 = 10.1829
# summed = 35.6401 + 3 * sqrt(110.1829) = 35.6401 + 3 * 10.49680 = 67.1305 mV
corner = "tt_025C_1v80_10y_in50_summed"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
duty = 0.5
time_s = 3.156e8
mean_mv = 35.6401
sigma_mv = 3.1911
summed_mv = 67.1305

[pmos_10y_in50]
# DF 1 - 0.5 = 0.5, so p_bar and the mean are those of the NMOS, and only eta differs
# sigma^2 = 2 * 0.06 * 35.6401 = 4.27681, sigma = 2.0680 mV
# summed = 35.6401 + 3 * sqrt(104.27681) = 35.6401 + 3 * 10.21160 = 35.6401 + 30.6348 = 66.2749 mV
corner = "tt_025C_1v80_10y_in50_summed"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
duty = 0.5
time_s = 3.156e8
mean_mv = 35.6401
sigma_mv = 2.0680
summed_mv = 66.2749

[nmos_10y_in00]
# A held low, so the NMOS only relaxes (DF 0), but its occupancy is small, not zero.
# capture = 0 + 1 / 100 = 0.01, emission = 0 + 1 = 1, A = 0.01 / 1.01 = 0.00990099
# The rate factor is 1.01, so t * 1.01 = 3.18756e8 s. P_C = A for tau_el well below that, and the
# share left empty is E[exp(-3.18756e8 / tau_el)], which only the top two decades reach.
# Simpson's rule in steps of 0.25 decade on [7, 9], density phi(u / 3) / (3 * 0.99730) times
# exp(-3.18756e8 / 10^u):
#   u     density    exp       product
#   7.00  0.008764   1.4e-14   0
#   7.25  0.007191   1.6e-8    1.2e-10
#   7.50  0.005859   4.19e-5   2.46e-7
#   7.75  0.004740   0.003454  1.637e-5
#   8.00  0.003809   0.04127   1.572e-4
#   8.25  0.003039   0.1665    5.062e-4
#   8.50  0.002409   0.3650    8.790e-4
#   8.75  0.001895   0.5673    1.0753e-3
#   9.00  0.001481   0.7271    1.0770e-3
#   share = 0.25 / 3 * (0 + 4 * (1.2e-10 + 1.637e-5 + 5.062e-4 + 1.0753e-3)
#                      + 2 * (2.46e-7 + 1.572e-4 + 8.790e-4) + 1.0770e-3) = 0.000795
# p_bar = 0.00990099 * (1 - 0.000795) = 0.00989312
# mean = 36 * 0.00989312 = 0.35615 mV, sigma^2 = 2 * 0.142857 * 0.35615 = 0.101757, sigma = 0.31900 mV
# summed = 0.35615 + 3 * sqrt(100.101757) = 0.35615 + 3 * 10.005087 = 0.35615 + 30.01526 = 30.3714 mV
corner = "tt_025C_1v80_10y_in00_summed"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
duty = 0.0
time_s = 3.156e8
mean_mv = 0.35615
sigma_mv = 0.31900
summed_mv = 30.3714

[pmos_10y_in00]
# A held low keeps the PMOS stressed (DF 1): bti_hand.toml pmos_ten_years
# capture 100, emission 0.01, A = 0.9999000, mean = 35.9964 mV, sigma = 2.0784 mV
# summed = 35.9964 + 3 * sqrt(104.31957) = 35.9964 + 3 * 10.21370 = 66.6375 mV
corner = "tt_025C_1v80_10y_in00_summed"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
duty = 1.0
time_s = 3.156e8
mean_mv = 35.9964
sigma_mv = 2.0784
summed_mv = 66.6375

# One second at input duty 0.5, far from saturation. Both devices have DF 0.5, so A = 0.990002
# and the rate factor 50.51 are those of ten years, and P_C = A * (1 - exp(-50.51 / tau_el)).
# With y = ln(tau_el / 50.51), 1 - exp(-exp(-y)) is the chance that a standard Gumbel variable G
# exceeds y, so the average is P(ln tau_el - G < ln 50.51). Reading ln tau_el - G as normal, with
# mean -0.5772 and variance (3 ln 10)^2 + pi^2 / 6 = 47.717 + 1.645 = 49.362:
#   z = (3.9222 + 0.5772) / 7.0258 = 0.6404, Phi(0.6404) = 0.7390
# The normal reading and the ignored cut at +-9 leave the last digits open, so the test sums
# the average over log10(tau_el) in steps of 0.0001 decade, which gives 0.739530.
# p_bar = 0.990002 * 0.739530 = 0.732136, mean = 36 * 0.732136 = 26.3569 mV

[nmos_1s_in50]
# sigma^2 = 2 * 0.142857 * 26.3569 = 7.53054, sigma = 2.7442 mV
# summed = 26.3569 + 3 * sqrt(107.53054) = 26.3569 + 3 * 10.36969 = 26.3569 + 31.1091 = 57.4660 mV
corner = "tt_025C_1v80_1s_in50_summed"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
duty = 0.5
time_s = 1.0
mean_mv = 26.3569
sigma_mv = 2.7442
summed_mv = 57.4660

[pmos_1s_in50]
# sigma^2 = 2 * 0.06 * 26.3569 = 3.16283, sigma = 1.7784 mV
# summed = 26.3569 + 3 * sqrt(103.16283) = 26.3569 + 3 * 10.15691 = 26.3569 + 30.4707 = 56.8276 mV
corner = "tt_025C_1v80_1s_in50_summed"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
duty = 0.5
time_s = 1.0
mean_mv = 26.3569
sigma_mv = 1.7784
summed_mv = 56.8276
