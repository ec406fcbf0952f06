# Per-transistor shifts of the built cells, worked by hand from their extracted netlists
#
# Model, as in bti_hand.toml and landing_hand.toml:
#   s * D = 9000 * 4e-3 = 36 mV at full occupancy, eta = 9000 / (W * L) mV
#   capture = DF / 0.01 + (1 - DF) / 100, emission = DF / 100 + (1 - DF), rate = capture + emission
#   P_C = A * (1 - exp(-t * rate / tau_el)), A = capture / rate
#   p_bar is P_C averaged over log10(tau_el) ~ N(0, 3) cut at +-9
#   mean = 36 * p_bar, sigma^2 = 2 * eta * mean, summed = mean + 3 * sqrt(sigma^2 + 10^2)
# One year is 3.156e7 s (bti.YEAR_S), so 10y is 3.156e8 s and 1s is 1 s.
#
# Stress rule: an NMOS is stressed while its gate minus the lower end of its channel exceeds
# VDD / 2 = 0.9 V, and a PMOS while the upper end minus its gate does. Inputs are independent
# and every input has the same input duty d, so a vector with k inputs high has weight
# d^k * (1 - d)^(n - k). Each device lists the vectors that stress it, and its DF at d = 0, 0.5
# and 1 follows from those weights.

times = { "1s" = 1.0, "10y" = 3.156e8 }
input_duties = [0.0, 0.5, 1.0]

# Occupancy
#
# p_bar comes from a midpoint sum over log10(tau_el) in steps of 1e-4 decade on [-9, 9], checked
# against Simpson's rule in steps of 5e-4 decade (the two agree to 1e-12), and is kept to four
# significant digits. At one second the Gumbel reading of landing_hand.toml, A * Phi(z) with
# z = (ln rate + 0.5772) / 7.0258, lands within 0.0007 of it and is given as a check.
# At ten years a defect at tau_el = 1e9 s has t * rate / tau_el = 0.3156 * rate, so every DF
# from 0.25 up is saturated (exp(-8.13) * 1.48e-3 * 0.053 = 2e-8 off A at DF 0.25) and DF 0 is not.

[[occupancy]]
# A = 0.01 / 1.01 = 0.0099010, Gumbel check 0.00990 * Phi(0.0836) = 0.00528
duty = 0.0
time = "1s"
capture = 0.01
emission = 1.0
p_bar = 0.005277

[[occupancy]]
# only the top two decades are unsaturated, exp(-0.319) = 0.727 at tau_el = 1e9 s
# (landing_hand.toml works the same share by Simpson's rule, 0.000795)
duty = 0.0
time = "10y"
capture = 0.01
emission = 1.0
p_bar = 0.009893

[[occupancy]]
# A = 25.0075 / 25.76 = 0.970788, Gumbel check 0.970788 * Phi(0.5446) = 0.6863
duty = 0.25
time = "1s"
capture = 25.0075
emission = 0.7525
p_bar = 0.6867

[[occupancy]]
# saturated, p_bar = A = 0.970788
duty = 0.25
time = "10y"
capture = 25.0075
emission = 0.7525
p_bar = 0.9708

[[occupancy]]
# A = 50.005 / 50.51 = 0.990002, Gumbel check 0.990002 * Phi(0.6404) = 0.7317
duty = 0.5
time = "1s"
capture = 50.005
emission = 0.505
p_bar = 0.7321

[[occupancy]]
# saturated, p_bar = A = 0.990002
duty = 0.5
time = "10y"
capture = 50.005
emission = 0.505
p_bar = 0.9900

[[occupancy]]
# A = 75.0025 / 75.26 = 0.996578, Gumbel check 0.996578 * Phi(0.6972) = 0.7546
duty = 0.75
time = "1s"
capture = 75.0025
emission = 0.2575
p_bar = 0.7551

[[occupancy]]
# saturated, p_bar = A = 0.996578
duty = 0.75
time = "10y"
capture = 75.0025
emission = 0.2575
p_bar = 0.9966

[[occupancy]]
# A = 100 / 100.01 = 0.999900, Gumbel check 0.999900 * Phi(0.7376) = 0.7696
duty = 1.0
time = "1s"
capture = 100.0
emission = 0.01
p_bar = 0.7702

[[occupancy]]
# saturated, p_bar = A = 0.999900
duty = 1.0
time = "10y"
capture = 100.0
emission = 0.01
p_bar = 0.9999

# Summed shifts
#
# One entry for each device area, DF and time that occurs below. The areas are 420 x 150 =
# 63000 nm^2 (eta 0.142857 mV), 650 x 150 = 97500 nm^2 (eta 0.0923077 mV) and 1000 x 150 =
# 150000 nm^2 (eta 0.06 mV).

[[summed]]
# 0.18997 + 3 * sqrt(100.0543) = 0.18997 + 3 * 10.002714
area_nm2 = 63000.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0542777
summed_mv = 30.1981

[[summed]]
# 0.35615 + 3 * sqrt(100.1018) = 0.35615 + 3 * 10.005087
area_nm2 = 63000.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.101757
summed_mv = 30.3714

[[summed]]
# 24.7212 + 3 * sqrt(107.0632) = 24.7212 + 3 * 10.347135
area_nm2 = 63000.0
duty = 0.25
time = "1s"
mean_mv = 24.7212
sigma2_mv2 = 7.06320
summed_mv = 55.7626

[[summed]]
# 34.9488 + 3 * sqrt(109.9854) = 34.9488 + 3 * 10.487391
area_nm2 = 63000.0
duty = 0.25
time = "10y"
mean_mv = 34.9488
sigma2_mv2 = 9.98537
summed_mv = 66.4110

[[summed]]
# 26.3556 + 3 * sqrt(107.5302) = 26.3556 + 3 * 10.369676
area_nm2 = 63000.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 7.53017
summed_mv = 57.4646

[[summed]]
# 35.64 + 3 * sqrt(110.1829) = 35.64 + 3 * 10.496802
area_nm2 = 63000.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 10.18286
summed_mv = 67.1304

[[summed]]
# 27.7272 + 3 * sqrt(107.9221) = 27.7272 + 3 * 10.388554
area_nm2 = 63000.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 7.92206
summed_mv = 58.8929

[[summed]]
# 35.9964 + 3 * sqrt(110.2847) = 35.9964 + 3 * 10.501652
area_nm2 = 63000.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 10.28469
summed_mv = 67.5014

[[summed]]
# 27.1836 + 3 * sqrt(105.0185) = 27.1836 + 3 * 10.247854
area_nm2 = 97500.0
duty = 0.75
time = "1s"
mean_mv = 27.1836
sigma2_mv2 = 5.01851
summed_mv = 57.9272

[[summed]]
# 35.8776 + 3 * sqrt(106.6236) = 35.8776 + 3 * 10.325868
area_nm2 = 97500.0
duty = 0.75
time = "10y"
mean_mv = 35.8776
sigma2_mv2 = 6.62356
summed_mv = 66.8552

[[summed]]
# 27.7272 + 3 * sqrt(105.1189) = 27.7272 + 3 * 10.252749
area_nm2 = 97500.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 5.11887
summed_mv = 58.4854

[[summed]]
# 35.9964 + 3 * sqrt(106.6455) = 35.9964 + 3 * 10.326930
area_nm2 = 97500.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 6.64549
summed_mv = 66.9772

[[summed]]
# 0.18997 + 3 * sqrt(100.0228) = 0.18997 + 3 * 10.001140
area_nm2 = 150000.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0227966
summed_mv = 30.1934

[[summed]]
# 0.35615 + 3 * sqrt(100.0427) = 0.35615 + 3 * 10.002137
area_nm2 = 150000.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.0427378
summed_mv = 30.3626

[[summed]]
# 24.7212 + 3 * sqrt(102.9665) = 24.7212 + 3 * 10.147243
area_nm2 = 150000.0
duty = 0.25
time = "1s"
mean_mv = 24.7212
sigma2_mv2 = 2.96654
summed_mv = 55.1629

[[summed]]
# 34.9488 + 3 * sqrt(104.1939) = 34.9488 + 3 * 10.207539
area_nm2 = 150000.0
duty = 0.25
time = "10y"
mean_mv = 34.9488
sigma2_mv2 = 4.19386
summed_mv = 65.5714

[[summed]]
# 26.3556 + 3 * sqrt(103.1627) = 26.3556 + 3 * 10.156903
area_nm2 = 150000.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 3.16267
summed_mv = 56.8263

[[summed]]
# 35.64 + 3 * sqrt(104.2768) = 35.64 + 3 * 10.211601
area_nm2 = 150000.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 4.27680
summed_mv = 66.2748

[[summed]]
# 27.7272 + 3 * sqrt(103.3273) = 27.7272 + 3 * 10.165002
area_nm2 = 150000.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 3.32726
summed_mv = 58.2222

[[summed]]
# 35.9964 + 3 * sqrt(104.3196) = 35.9964 + 3 * 10.213695
area_nm2 = 150000.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 4.31957
summed_mv = 66.6375

# Cells
#
# Each device gives its DF and its summed shift at input duty 0, 0.5 and 1, in that order.

[[cell]]
# One inverter on KAPWR with Y = !A. Every NMOS sits between Y and VGND and every PMOS between
# Y and KAPWR, so each sees its rail as the far end and the other end at Y.
name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
inputs = ["A"]

[[cell.device]]
# gate A, source VGND, stressed while A is high
name = "X0"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# gate A, source KAPWR, stressed while A is low
name = "X1"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# finger of X1 with drain and source named the other way round, KAPWR is still its upper end
name = "X2"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# finger of X0, stressed while A is high
name = "X3"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# finger of X1, stressed while A is low
name = "X4"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell]]
# X5 and X7 invert SLEEP onto a_27_413 (SLEEP_B). X0 and X4 in parallel with X6 and X2 in
# series form a NAND of A and SLEEP_B on a_207_413 (N), with X6 at VGND and X2 at N.
# X1 and X3 invert N onto X, so X = A & !SLEEP and N is low only for A=1 SLEEP=0.
name = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
inputs = ["A", "SLEEP"]

[[cell.device]]
# PMOS of the NAND, gate A, source VPWR, stressed while A is low
name = "X0"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# output PMOS, gate N, source VPWR, stressed only while N is low (A=1 SLEEP=0),
# so DF = d * (1 - d) and it stays relaxed at d = 0 and at d = 1
name = "X1"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_207_413"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1934, 55.1629, 30.1934]
summed_10y_mv = [30.3626, 65.5714, 30.3626]

[[cell.device]]
# upper NAND NMOS, gate SLEEP_B, between N and a_297_47. Stressed only at A=1 SLEEP=0, where
# X6 holds a_297_47 at 0. At A=0 SLEEP=0 X6 is off and X2 charges a_297_47 until it is within
# a body-affected threshold (about 0.7 V) of its 1.8 V gate, so gate minus source stays below
# 0.9 V (the stress run's operating point has a_297_47 at 1.37 V). At SLEEP=1 its gate is low.
name = "X2"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_413"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1981, 55.7626, 30.1981]
summed_10y_mv = [30.3714, 66.4110, 30.3714]

[[cell.device]]
# output NMOS, gate N, source VGND, stressed while N is high (every vector but A=1 SLEEP=0),
# so DF = 1 - d * (1 - d)
name = "X3"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_207_413"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [1.0, 0.75, 1.0]
summed_1s_mv = [58.4854, 57.9272, 58.4854]
summed_10y_mv = [66.9772, 66.8552, 66.9772]

[[cell.device]]
# NAND PMOS, gate SLEEP_B, source VPWR, stressed while SLEEP_B is low (SLEEP=1)
name = "X4"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_413"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# PMOS of the SLEEP inverter, gate SLEEP, source VPWR, stressed while SLEEP is low
name = "X5"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=0", "A=1 SLEEP=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# lower NAND NMOS, gate A, source VGND, stressed while A is high whatever X2 does
name = "X6"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1 SLEEP=0", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# NMOS of the SLEEP inverter, gate SLEEP, source VGND, stressed while SLEEP is high
name = "X7"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]
