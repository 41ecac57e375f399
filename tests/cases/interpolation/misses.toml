# Points whose straight-line table reading lies more than 2 % from ngspice,
# written by python -m clatchet.characterise.interpolation --misses tests/cases/interpolation/misses.toml

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew0 load0"
kind = "cell_fall"
error_percent = -2.96
slew = 0.0576
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew1 load0"
kind = "cell_fall"
error_percent = -2.81
slew = 0.135
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew2 load0"
kind = "rise_transition"
error_percent = 4.77
slew = 0.252
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew3 load0"
kind = "rise_transition"
error_percent = 6.42
slew = 0.4848
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew4 load0"
kind = "rise_transition"
error_percent = 5.56
slew = 0.9516
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew5 load0"
kind = "cell_rise"
error_percent = -5.45
slew = 1.8852
load = 0.0239

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew0 load0"
kind = "fall_transition"
error_percent = 5.24
slew = 0.0576
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew1 load0"
kind = "rise_transition"
error_percent = 7.84
slew = 0.135
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew2 load0"
kind = "cell_fall"
error_percent = -11.48
slew = 0.252
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew2 load1"
kind = "fall_transition"
error_percent = 2.12
slew = 0.252
load = 0.0312

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load0"
kind = "cell_rise"
error_percent = -13.44
slew = 0.4848
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load1"
kind = "rise_transition"
error_percent = 2.07
slew = 0.4848
load = 0.0312

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load2"
kind = "fall_transition"
error_percent = 2.40
slew = 0.4848
load = 0.0519

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load0"
kind = "cell_rise"
error_percent = -13.80
slew = 0.9516
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load1"
kind = "cell_rise"
error_percent = -2.45
slew = 0.9516
load = 0.0312

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load2"
kind = "cell_fall"
error_percent = -2.25
slew = 0.9516
load = 0.0519

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load3"
kind = "fall_transition"
error_percent = 2.59
slew = 0.9516
load = 0.0864

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load4"
kind = "fall_transition"
error_percent = 2.08
slew = 0.9516
load = 0.144

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load0"
kind = "cell_rise"
error_percent = -13.77
slew = 1.8852
load = 0.0122

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load1"
kind = "cell_rise"
error_percent = -2.62
slew = 1.8852
load = 0.0312

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load2"
kind = "cell_rise"
error_percent = -2.57
slew = 1.8852
load = 0.0519

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load3"
kind = "cell_rise"
error_percent = -2.48
slew = 1.8852
load = 0.0864

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load4"
kind = "fall_transition"
error_percent = 2.31
slew = 1.8852
load = 0.144

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load5"
kind = "fall_transition"
error_percent = 2.35
slew = 1.8852
load = 0.24

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew0 load0"
kind = "fall_transition"
error_percent = 6.16
slew = 0.0576
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew1 load0"
kind = "cell_fall"
error_percent = -11.38
slew = 0.135
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew2 load0"
kind = "cell_rise"
error_percent = -16.42
slew = 0.252
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew2 load1"
kind = "fall_transition"
error_percent = 2.15
slew = 0.252
load = 0.1248

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load0"
kind = "cell_rise"
error_percent = -18.22
slew = 0.4848
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load1"
kind = "cell_fall"
error_percent = -2.01
slew = 0.4848
load = 0.1248

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load2"
kind = "fall_transition"
error_percent = 2.43
slew = 0.4848
load = 0.2076

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load0"
kind = "cell_rise"
error_percent = -18.41
slew = 0.9516
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load1"
kind = "cell_rise"
error_percent = -2.49
slew = 0.9516
load = 0.1248

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load2"
kind = "cell_fall"
error_percent = -2.28
slew = 0.9516
load = 0.2076

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load3"
kind = "fall_transition"
error_percent = 2.59
slew = 0.9516
load = 0.3456

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load4"
kind = "fall_transition"
error_percent = 2.09
slew = 0.9516
load = 0.576

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load0"
kind = "cell_rise"
error_percent = -18.22
slew = 1.8852
load = 0.0473

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load1"
kind = "cell_rise"
error_percent = -2.66
slew = 1.8852
load = 0.1248

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load2"
kind = "cell_rise"
error_percent = -2.60
slew = 1.8852
load = 0.2076

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load3"
kind = "cell_rise"
error_percent = -2.50
slew = 1.8852
load = 0.3456

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load4"
kind = "fall_transition"
error_percent = 2.29
slew = 1.8852
load = 0.576

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load5"
kind = "fall_transition"
error_percent = 2.36
slew = 1.8852
load = 0.96

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew0 load0"
kind = "cell_fall"
error_percent = -3.33
slew = 0.0576
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew1 load0"
kind = "rise_transition"
error_percent = 4.21
slew = 0.135
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew2 load0"
kind = "rise_transition"
error_percent = 5.80
slew = 0.252
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew3 load0"
kind = "rise_transition"
error_percent = 5.96
slew = 0.4848
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew4 load0"
kind = "cell_fall"
error_percent = -5.28
slew = 0.9516
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew5 load0"
kind = "cell_fall"
error_percent = -5.50
slew = 1.8852
load = 0.0239

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew0 load0"
kind = "fall_transition"
error_percent = 8.41
slew = 0.0576
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew1 load0"
kind = "cell_fall"
error_percent = -11.21
slew = 0.135
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew2 load0"
kind = "cell_rise"
error_percent = -13.14
slew = 0.252
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew2 load2"
kind = "fall_transition"
error_percent = 2.06
slew = 0.252
load = 0.0519

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load0"
kind = "cell_rise"
error_percent = -13.40
slew = 0.4848
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load1"
kind = "cell_rise"
error_percent = -2.36
slew = 0.4848
load = 0.0312

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load2"
kind = "cell_fall"
error_percent = -2.09
slew = 0.4848
load = 0.0519

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load3"
kind = "fall_transition"
error_percent = 2.32
slew = 0.4848
load = 0.0864

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load0"
kind = "cell_rise"
error_percent = -13.31
slew = 0.9516
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load1"
kind = "cell_rise"
error_percent = -2.52
slew = 0.9516
load = 0.0312

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load2"
kind = "cell_rise"
error_percent = -2.50
slew = 0.9516
load = 0.0519

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load3"
kind = "cell_fall"
error_percent = -2.33
slew = 0.9516
load = 0.0864

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load4"
kind = "fall_transition"
error_percent = 2.38
slew = 0.9516
load = 0.144

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load5"
kind = "fall_transition"
error_percent = 2.04
slew = 0.9516
load = 0.24

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load0"
kind = "cell_rise"
error_percent = -13.35
slew = 1.8852
load = 0.0122

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load1"
kind = "cell_rise"
error_percent = -2.53
slew = 1.8852
load = 0.0312

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load2"
kind = "cell_rise"
error_percent = -2.60
slew = 1.8852
load = 0.0519

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load3"
kind = "cell_rise"
error_percent = -2.61
slew = 1.8852
load = 0.0864

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load4"
kind = "cell_rise"
error_percent = -2.52
slew = 1.8852
load = 0.144

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load5"
kind = "rise_transition"
error_percent = 2.06
slew = 1.8852
load = 0.24

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew0 load0"
kind = "cell_fall"
error_percent = -9.29
slew = 0.0576
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew1 load0"
kind = "cell_fall"
error_percent = -15.81
slew = 0.135
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew2 load0"
kind = "cell_rise"
error_percent = -17.65
slew = 0.252
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew2 load2"
kind = "fall_transition"
error_percent = 2.08
slew = 0.252
load = 0.2076

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load0"
kind = "cell_rise"
error_percent = -17.74
slew = 0.4848
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load1"
kind = "cell_rise"
error_percent = -2.40
slew = 0.4848
load = 0.1248

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load2"
kind = "cell_fall"
error_percent = -2.13
slew = 0.4848
load = 0.2076

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load3"
kind = "fall_transition"
error_percent = 2.33
slew = 0.4848
load = 0.3456

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load0"
kind = "cell_rise"
error_percent = -17.57
slew = 0.9516
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load1"
kind = "cell_rise"
error_percent = -2.56
slew = 0.9516
load = 0.1248

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load2"
kind = "cell_rise"
error_percent = -2.53
slew = 0.9516
load = 0.2076

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load3"
kind = "cell_fall"
error_percent = -2.35
slew = 0.9516
load = 0.3456

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load4"
kind = "fall_transition"
error_percent = 2.37
slew = 0.9516
load = 0.576

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load5"
kind = "fall_transition"
error_percent = 2.05
slew = 0.9516
load = 0.96

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load0"
kind = "cell_rise"
error_percent = -17.57
slew = 1.8852
load = 0.0473

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load1"
kind = "cell_rise"
error_percent = -2.56
slew = 1.8852
load = 0.1248

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load2"
kind = "cell_rise"
error_percent = -2.62
slew = 1.8852
load = 0.2076

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load3"
kind = "cell_rise"
error_percent = -2.63
slew = 1.8852
load = 0.3456

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load4"
kind = "cell_rise"
error_percent = -2.53
slew = 1.8852
load = 0.576

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load5"
kind = "rise_transition"
error_percent = 2.06
slew = 1.8852
load = 0.96
