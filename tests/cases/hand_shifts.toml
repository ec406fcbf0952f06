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
#
# A latch's states also carry the level Q shows. While SLEEP_B is high the latch is transparent and
# Q equals D. While SLEEP_B is low the held Q is independent of the present D and is high with D's
# own duty, so the held state D=x SLEEP_B=0 Q=y weighs P(D=x) * P(SLEEP_B=0) * P(D=y).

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
# One entry for each device area, DF and time that occurs below. Every device is 150 nm long.
#
# | width (nm) | area (nm^2) | eta (mV)  |
# |------------|-------------|-----------|
# | 360        | 54000       | 0.166667  |
# | 420        | 63000       | 0.142857  |
# | 550        | 82500       | 0.109091  |
# | 640        | 96000       | 0.09375   |
# | 650        | 97500       | 0.0923077 |
# | 1000       | 150000      | 0.06      |

[[summed]]
# 0.18997 + 3 * sqrt(100.0633) = 0.18997 + 3 * 10.003166
area_nm2 = 54000.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0633240
summed_mv = 30.1995

[[summed]]
# 0.35615 + 3 * sqrt(100.1187) = 0.35615 + 3 * 10.005934
area_nm2 = 54000.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.118716
summed_mv = 30.3740

[[summed]]
# 24.7212 + 3 * sqrt(108.2404) = 24.7212 + 3 * 10.403865
area_nm2 = 54000.0
duty = 0.25
time = "1s"
mean_mv = 24.7212
sigma2_mv2 = 8.24040
summed_mv = 55.9328

[[summed]]
# 34.9488 + 3 * sqrt(111.6496) = 34.9488 + 3 * 10.566437
area_nm2 = 54000.0
duty = 0.25
time = "10y"
mean_mv = 34.9488
sigma2_mv2 = 11.6496
summed_mv = 66.6481

[[summed]]
# 26.3556 + 3 * sqrt(108.7852) = 26.3556 + 3 * 10.430014
area_nm2 = 54000.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 8.78520
summed_mv = 57.6456

[[summed]]
# 35.6400 + 3 * sqrt(111.8800) = 35.6400 + 3 * 10.577334
area_nm2 = 54000.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 11.8800
summed_mv = 67.3720

[[summed]]
# 27.7272 + 3 * sqrt(109.2424) = 27.7272 + 3 * 10.451909
area_nm2 = 54000.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 9.24240
summed_mv = 59.0829

[[summed]]
# 35.9964 + 3 * sqrt(111.9988) = 35.9964 + 3 * 10.582949
area_nm2 = 54000.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 11.9988
summed_mv = 67.7452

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
# 0.18997 + 3 * sqrt(100.0414) = 0.18997 + 3 * 10.002072
area_nm2 = 82500.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0414484
summed_mv = 30.1962

[[summed]]
# 0.35615 + 3 * sqrt(100.0777) = 0.35615 + 3 * 10.003884
area_nm2 = 82500.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.0777050
summed_mv = 30.3678

[[summed]]
# 26.3556 + 3 * sqrt(105.7503) = 26.3556 + 3 * 10.283497
area_nm2 = 82500.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 5.75031
summed_mv = 57.2061

[[summed]]
# 35.6400 + 3 * sqrt(107.7760) = 35.6400 + 3 * 10.381522
area_nm2 = 82500.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 7.77600
summed_mv = 66.7846

[[summed]]
# 27.7272 + 3 * sqrt(106.0496) = 27.7272 + 3 * 10.298037
area_nm2 = 82500.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 6.04957
summed_mv = 58.6213

[[summed]]
# 35.9964 + 3 * sqrt(107.8538) = 35.9964 + 3 * 10.385266
area_nm2 = 82500.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 7.85376
summed_mv = 67.1522

[[summed]]
# 0.18997 + 3 * sqrt(100.0356) = 0.18997 + 3 * 10.001781
area_nm2 = 96000.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0356197
summed_mv = 30.1953

[[summed]]
# 0.35615 + 3 * sqrt(100.0668) = 0.35615 + 3 * 10.003338
area_nm2 = 96000.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.0667777
summed_mv = 30.3662

[[summed]]
# 26.3556 + 3 * sqrt(104.9417) = 26.3556 + 3 * 10.244104
area_nm2 = 96000.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 4.94168
summed_mv = 57.0879

[[summed]]
# 35.6400 + 3 * sqrt(106.6825) = 35.6400 + 3 * 10.328722
area_nm2 = 96000.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 6.68250
summed_mv = 66.6262

[[summed]]
# 27.7272 + 3 * sqrt(105.1988) = 27.7272 + 3 * 10.256649
area_nm2 = 96000.0
duty = 1.0
time = "1s"
mean_mv = 27.7272
sigma2_mv2 = 5.19885
summed_mv = 58.4971

[[summed]]
# 35.9964 + 3 * sqrt(106.7493) = 35.9964 + 3 * 10.331956
area_nm2 = 96000.0
duty = 1.0
time = "10y"
mean_mv = 35.9964
sigma2_mv2 = 6.74933
summed_mv = 66.9923

[[summed]]
# 0.18997 + 3 * sqrt(100.0351) = 0.18997 + 3 * 10.001753
area_nm2 = 97500.0
duty = 0.0
time = "1s"
mean_mv = 0.18997
sigma2_mv2 = 0.0350718
summed_mv = 30.1952

[[summed]]
# 0.35615 + 3 * sqrt(100.0658) = 0.35615 + 3 * 10.003287
area_nm2 = 97500.0
duty = 0.0
time = "10y"
mean_mv = 0.35615
sigma2_mv2 = 0.0657504
summed_mv = 30.3660

[[summed]]
# 24.7212 + 3 * sqrt(104.5639) = 24.7212 + 3 * 10.225650
area_nm2 = 97500.0
duty = 0.25
time = "1s"
mean_mv = 24.7212
sigma2_mv2 = 4.56391
summed_mv = 55.3981

[[summed]]
# 34.9488 + 3 * sqrt(106.4521) = 34.9488 + 3 * 10.317562
area_nm2 = 97500.0
duty = 0.25
time = "10y"
mean_mv = 34.9488
sigma2_mv2 = 6.45209
summed_mv = 65.9015

[[summed]]
# 26.3556 + 3 * sqrt(104.8656) = 26.3556 + 3 * 10.240393
area_nm2 = 97500.0
duty = 0.5
time = "1s"
mean_mv = 26.3556
sigma2_mv2 = 4.86565
summed_mv = 57.0768

[[summed]]
# 35.6400 + 3 * sqrt(106.5797) = 35.6400 + 3 * 10.323744
area_nm2 = 97500.0
duty = 0.5
time = "10y"
mean_mv = 35.6400
sigma2_mv2 = 6.57969
summed_mv = 66.6112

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
# 27.1836 + 3 * sqrt(103.2620) = 27.1836 + 3 * 10.161793
area_nm2 = 150000.0
duty = 0.75
time = "1s"
mean_mv = 27.1836
sigma2_mv2 = 3.26203
summed_mv = 57.6690

[[summed]]
# 35.8776 + 3 * sqrt(104.3053) = 35.8776 + 3 * 10.212997
area_nm2 = 150000.0
duty = 0.75
time = "10y"
mean_mv = 35.8776
sigma2_mv2 = 4.30531
summed_mv = 66.5166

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
# A latch also names its data, enable and output pins, and its devices list stressing states
# with the level of Q (for example "D=0 SLEEP_B=0 Q=1").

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

[[cell]]
# X1 and X6 invert SLEEP_B onto a_27_53 (SLEEP). X7 and X0 in parallel pull a_219_297 (N) to VGND,
# and X2 at VPWR in series with X4 at N pull it up through a_301_297, so N = !A & SLEEP_B.
# X3 and X5 invert N onto X, so X = A | !SLEEP_B and N is high only for A=0 SLEEP_B=1.
name = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
inputs = ["A", "SLEEP_B"]

[[cell.device]]
# pull-down of N, gate SLEEP, source VGND, stressed while SLEEP_B is low
name = "X0"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_53"
stressed = ["A=0 SLEEP_B=0", "A=1 SLEEP_B=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# NMOS of the SLEEP_B inverter, source VGND, stressed while SLEEP_B is high
name = "X1"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "SLEEP_B"
stressed = ["A=0 SLEEP_B=1", "A=1 SLEEP_B=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# upper PMOS of the pull-up, gate A, source VPWR, stressed while A is low
name = "X2"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=0 SLEEP_B=0", "A=0 SLEEP_B=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# output NMOS, gate N, source VGND, stressed only while N is high (A=0 SLEEP_B=1),
# so DF = (1 - d) * d
name = "X3"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_219_297"
stressed = ["A=0 SLEEP_B=1"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1952, 55.3981, 30.1952]
summed_10y_mv = [30.3660, 65.9015, 30.3660]

[[cell.device]]
# lower PMOS of the pull-up, gate SLEEP, between a_301_297 and N. Stressed only at A=0 SLEEP_B=1,
# where X2 and X4 hold both ends at VPWR. At A=1 SLEEP_B=1 its gate is low too, but X2 is off and X7
# holds N at 0, so X4 pulls a_301_297 down to a body-affected threshold above its gate. Our own ngspice
# operating point puts a_301_297 at 0.40 V there, well short of 0.9 V. At SLEEP_B=0 its gate is high.
name = "X4"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_53"
stressed = ["A=0 SLEEP_B=1"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1981, 55.7626, 30.1981]
summed_10y_mv = [30.3714, 66.4110, 30.3714]

[[cell.device]]
# output PMOS, gate N, source VPWR, stressed while N is low (every vector but A=0 SLEEP_B=1),
# so DF = 1 - (1 - d) * d
name = "X5"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_219_297"
stressed = ["A=0 SLEEP_B=0", "A=1 SLEEP_B=0", "A=1 SLEEP_B=1"]
duty = [1.0, 0.75, 1.0]
summed_1s_mv = [58.2222, 57.6690, 58.2222]
summed_10y_mv = [66.6375, 66.5166, 66.6375]

[[cell.device]]
# PMOS of the SLEEP_B inverter, source VPWR, stressed while SLEEP_B is low
name = "X6"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "SLEEP_B"
stressed = ["A=0 SLEEP_B=0", "A=1 SLEEP_B=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# pull-down of N, gate A, source VGND, stressed while A is high
name = "X7"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1 SLEEP_B=0", "A=1 SLEEP_B=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell]]
# X12 and X14 invert A onto a_419_21 (AN). Four PMOS fingers on SLEEP from VPWR to a_27_297
# (X0 X2 X10 X17) sit in series with four on AN from a_27_297 to X (X4 X9 X15 X16), and four NMOS
# fingers on SLEEP (X1 X3 X5 X6) and four on AN (X7 X8 X11 X13) pull X to VGND. So X = !(SLEEP | AN)
# = A & !SLEEP, and a_27_297 floats whenever SLEEP is high.
name = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
inputs = ["A", "SLEEP"]

[[cell.device]]
# upper pull-up, gate SLEEP, source VPWR, stressed while SLEEP is low
name = "X0"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=0", "A=1 SLEEP=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# output pull-down, gate SLEEP, source VGND, stressed while SLEEP is high
name = "X1"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1952, 57.0768, 58.4854]
summed_10y_mv = [30.3660, 66.6112, 66.9772]

[[cell.device]]
# finger of X0, stressed while SLEEP is low
name = "X2"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=0", "A=1 SLEEP=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# finger of X1, stressed while SLEEP is high
name = "X3"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1952, 57.0768, 58.4854]
summed_10y_mv = [30.3660, 66.6112, 66.9772]

[[cell.device]]
# lower pull-up, gate AN, between a_27_297 and X. Stressed only at A=1 SLEEP=0, where both ends
# are at VPWR. At A=1 SLEEP=1 the SLEEP fingers are off and X is low, so the AN fingers pull
# a_27_297 down to a body-affected threshold above their gate (0.38 V in our own ngspice
# operating point). At A=0 the gate is high.
name = "X4"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1934, 55.1629, 30.1934]
summed_10y_mv = [30.3626, 65.5714, 30.3626]

[[cell.device]]
# finger of X1, stressed while SLEEP is high
name = "X5"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1952, 57.0768, 58.4854]
summed_10y_mv = [30.3660, 66.6112, 66.9772]

[[cell.device]]
# finger of X1, stressed while SLEEP is high
name = "X6"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=1", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1952, 57.0768, 58.4854]
summed_10y_mv = [30.3660, 66.6112, 66.9772]

[[cell.device]]
# output pull-down, gate AN, source VGND, stressed while A is low
name = "X7"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# finger of X7, stressed while A is low
name = "X8"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# finger of X4, stressed only at A=1 SLEEP=0
name = "X9"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1934, 55.1629, 30.1934]
summed_10y_mv = [30.3626, 65.5714, 30.3626]

[[cell.device]]
# finger of X0, stressed while SLEEP is low
name = "X10"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=0", "A=1 SLEEP=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# finger of X7, stressed while A is low
name = "X11"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# NMOS of the A inverter, source VGND, stressed while A is high
name = "X12"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "A"
stressed = ["A=1 SLEEP=0", "A=1 SLEEP=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1952, 57.0768, 58.4854]
summed_10y_mv = [30.3660, 66.6112, 66.9772]

[[cell.device]]
# finger of X7, stressed while A is low
name = "X13"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# PMOS of the A inverter, source VPWR, stressed while A is low
name = "X14"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0 SLEEP=0", "A=0 SLEEP=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# finger of X4, stressed only at A=1 SLEEP=0
name = "X15"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1934, 55.1629, 30.1934]
summed_10y_mv = [30.3626, 65.5714, 30.3626]

[[cell.device]]
# finger of X4, stressed only at A=1 SLEEP=0
name = "X16"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_419_21"
stressed = ["A=1 SLEEP=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1934, 55.1629, 30.1934]
summed_10y_mv = [30.3626, 65.5714, 30.3626]

[[cell.device]]
# finger of X0, stressed while SLEEP is low
name = "X17"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "SLEEP"
stressed = ["A=0 SLEEP=0", "A=1 SLEEP=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell]]
# Two inverters on KAPWR. X0 and X3 with X8 and X10 invert A onto a_110_47 (AN), and eight PMOS
# fingers from KAPWR with eight NMOS fingers from VGND invert AN onto X, so X = A. Every device has a
# rail at one end, so its gate level alone decides its stress.
name = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
inputs = ["A"]

[[cell.device]]
# PMOS of the input inverter, source KAPWR, stressed while A is low
name = "X0"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# output PMOS, gate AN, source KAPWR, stressed while AN is low (A=1)
name = "X1"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X2"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X0 with drain and source named the other way round, stressed while A is low
name = "X3"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "A"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.2222, 56.8263, 30.1934]
summed_10y_mv = [66.6375, 66.2748, 30.3626]

[[cell.device]]
# output NMOS, gate AN, source VGND, stressed while AN is high (A=0)
name = "X4"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X5"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X6"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X7"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# NMOS of the input inverter, source VGND, stressed while A is high
name = "X8"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X9"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X8, stressed while A is high
name = "X10"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "A"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X11"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X12"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X13"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X14"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X15"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X16"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X1, stressed while A is high
name = "X17"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X18"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# finger of X4, stressed while A is low
name = "X19"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_110_47"
stressed = ["A=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell]]
# X13 and X15 invert SLEEP_B onto a_27_47 (SLEEP), and X6 and X7 invert that back onto a_193_47.
# The input clocked inverter X0 (gate D, at VPWR), X2 (gate SLEEP), X3 (gate a_193_47) and X12
# (gate D, at VGND) drives a_476_47 to !D while SLEEP_B is high. X9 and X11 invert a_476_47 onto
# a_629_21, and X5 and X10 onto Q. The feedback clocked inverter X8 (gate a_629_21, at VPWR), X14
# (gate a_193_47), X1 (gate SLEEP) and X4 (gate a_629_21, at VGND) drives a_476_47 to !a_629_21
# while SLEEP_B is low. So a_476_47 sits at !Q and a_629_21 at Q in all six states.
#
# We checked the floating middles of the four stacks with our own ngspice operating points
# (gmin 1e-15 S, held states forced by .nodeset on a_476_47 and a_629_21). Each held level stayed put.
name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
inputs = ["D", "SLEEP_B"]
latch = { data = "D", enable = "SLEEP_B", output = "Q" }

[[cell.device]]
# input PMOS, gate D, source VPWR, stressed while D is low whatever SLEEP_B and Q
name = "X0"
kind = "pmos"
width_nm = 640.0
length_nm = 150.0
gate = "D"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=0 SLEEP_B=0 Q=0", "D=0 SLEEP_B=0 Q=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4971, 57.0879, 30.1953]
summed_10y_mv = [66.9923, 66.6262, 30.3662]

[[cell.device]]
# feedback NMOS under a_476_47, gate SLEEP. Stressed while holding Q=1, where X4 and X1 hold
# a_575_47 and a_476_47 at 0. While holding Q=0, X4 is off and X1 charges a_575_47 to 1.51 V
# (own operating point), only 0.29 V below its gate. While SLEEP_B is high its gate is low.
name = "X1"
kind = "nmos"
width_nm = 360.0
length_nm = 150.0
gate = "a_27_47"
stressed = ["D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=1"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1995, 55.9328, 30.1995]
summed_10y_mv = [30.3740, 66.6481, 30.3740]

[[cell.device]]
# input PMOS above a_476_47, gate SLEEP. Stressed at D=0 with SLEEP_B high, where X0 and X2 hold
# both ends at VPWR. At D=1 with SLEEP_B high, X0 is off and a_476_47 is low, so X2 pulls
# a_381_369 down to 0.40 V (own operating point). While holding its gate is high.
name = "X2"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_47"
stressed = ["D=0 SLEEP_B=1 Q=0"]
duty = [0.0, 0.25, 0.0]
summed_1s_mv = [30.1981, 55.7626, 30.1981]
summed_10y_mv = [30.3714, 66.4110, 30.3714]

[[cell.device]]
# input NMOS under a_476_47, gate a_193_47. Stressed at D=1 with SLEEP_B high, where X12 and X3
# hold both ends at 0. At D=0 with SLEEP_B high, X12 is off and X3 charges a_381_47 to 1.52 V
# (own operating point), 0.28 V below its gate. While holding its gate is low.
name = "X3"
kind = "nmos"
width_nm = 360.0
length_nm = 150.0
gate = "a_193_47"
stressed = ["D=1 SLEEP_B=1 Q=1"]
duty = [0.0, 0.25, 1.0]
summed_1s_mv = [30.1995, 55.9328, 59.0829]
summed_10y_mv = [30.3740, 66.6481, 67.7452]

[[cell.device]]
# feedback NMOS, gate a_629_21, source VGND, stressed while Q is high
name = "X4"
kind = "nmos"
width_nm = 360.0
length_nm = 150.0
gate = "a_629_21"
stressed = ["D=1 SLEEP_B=1 Q=1", "D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1995, 57.6456, 59.0829]
summed_10y_mv = [30.3740, 67.3720, 67.7452]

[[cell.device]]
# output NMOS, gate a_476_47, source VGND, stressed while Q is low
name = "X5"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_476_47"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=0 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# PMOS of the a_193_47 inverter, source VPWR, stressed while SLEEP_B is high
name = "X6"
kind = "pmos"
width_nm = 550.0
length_nm = 150.0
gate = "a_27_47"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=1 SLEEP_B=1 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1962, 57.2061, 58.6213]
summed_10y_mv = [30.3678, 66.7846, 67.1522]

[[cell.device]]
# NMOS of the a_193_47 inverter, source VGND, stressed while SLEEP_B is low
name = "X7"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_27_47"
stressed = ["D=0 SLEEP_B=0 Q=0", "D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# feedback PMOS, gate a_629_21, source VPWR, stressed while Q is low
name = "X8"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_629_21"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=0 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.8929, 57.4646, 30.1981]
summed_10y_mv = [67.5014, 67.1304, 30.3714]

[[cell.device]]
# NMOS of the a_629_21 inverter, source VGND, stressed while Q is low
name = "X9"
kind = "nmos"
width_nm = 650.0
length_nm = 150.0
gate = "a_476_47"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=0 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=0"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.4854, 57.0768, 30.1952]
summed_10y_mv = [66.9772, 66.6112, 30.3660]

[[cell.device]]
# output PMOS, gate a_476_47, source VPWR, stressed while Q is high
name = "X10"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_476_47"
stressed = ["D=1 SLEEP_B=1 Q=1", "D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# PMOS of the a_629_21 inverter, source VPWR, stressed while Q is high
name = "X11"
kind = "pmos"
width_nm = 1000.0
length_nm = 150.0
gate = "a_476_47"
stressed = ["D=1 SLEEP_B=1 Q=1", "D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1934, 56.8263, 58.2222]
summed_10y_mv = [30.3626, 66.2748, 66.6375]

[[cell.device]]
# input NMOS, gate D, source VGND, stressed while D is high whatever SLEEP_B and Q
name = "X12"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "D"
stressed = ["D=1 SLEEP_B=1 Q=1", "D=1 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]

[[cell.device]]
# PMOS of the SLEEP_B inverter, source VPWR, stressed while SLEEP_B is low
name = "X13"
kind = "pmos"
width_nm = 550.0
length_nm = 150.0
gate = "SLEEP_B"
stressed = ["D=0 SLEEP_B=0 Q=0", "D=0 SLEEP_B=0 Q=1", "D=1 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=1"]
duty = [1.0, 0.5, 0.0]
summed_1s_mv = [58.6213, 57.2061, 30.1962]
summed_10y_mv = [67.1522, 66.7846, 30.3678]

[[cell.device]]
# feedback PMOS above a_476_47, gate a_193_47. Stressed while holding Q=0, where X8 and X14 hold
# both ends at VPWR. While holding Q=1, X8 is off and a_476_47 is low, so X14 pulls a_560_413
# down to 0.40 V (own operating point). While SLEEP_B is high its gate is high.
name = "X14"
kind = "pmos"
width_nm = 420.0
length_nm = 150.0
gate = "a_193_47"
stressed = ["D=0 SLEEP_B=0 Q=0", "D=1 SLEEP_B=0 Q=0"]
duty = [1.0, 0.25, 0.0]
summed_1s_mv = [58.8929, 55.7626, 30.1981]
summed_10y_mv = [67.5014, 66.4110, 30.3714]

[[cell.device]]
# NMOS of the SLEEP_B inverter, source VGND, stressed while SLEEP_B is high
name = "X15"
kind = "nmos"
width_nm = 420.0
length_nm = 150.0
gate = "SLEEP_B"
stressed = ["D=0 SLEEP_B=1 Q=0", "D=1 SLEEP_B=1 Q=1"]
duty = [0.0, 0.5, 1.0]
summed_1s_mv = [30.1981, 57.4646, 58.8929]
summed_10y_mv = [30.3714, 67.1304, 67.5014]
