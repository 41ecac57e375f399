# Points whose straight-line table reading lies more than 2 % from ngspice,
# written by python -m clatchet.characterise.interpolation --misses tests/cases/interpolation/misses.toml

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew0 load0"
worst = "cell_fall -2.96 % at slew 0.0576 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew1 load0"
worst = "cell_fall -2.81 % at slew 0.135 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew2 load0"
worst = "rise_transition +4.77 % at slew 0.252 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew3 load0"
worst = "rise_transition +6.42 % at slew 0.4848 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew4 load0"
worst = "rise_transition +5.56 % at slew 0.9516 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_buf_x2 slew5 load0"
worst = "cell_rise -5.45 % at slew 1.8852 ns, load 0.0239 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew0 load0"
worst = "fall_transition +5.24 % at slew 0.0576 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew1 load0"
worst = "rise_transition +7.84 % at slew 0.135 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew2 load0"
worst = "cell_fall -11.48 % at slew 0.252 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew2 load1"
worst = "fall_transition +2.12 % at slew 0.252 ns, load 0.0312 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load0"
worst = "cell_rise -13.44 % at slew 0.4848 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load1"
worst = "rise_transition +2.07 % at slew 0.4848 ns, load 0.0312 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew3 load2"
worst = "fall_transition +2.40 % at slew 0.4848 ns, load 0.0519 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load0"
worst = "cell_rise -13.80 % at slew 0.9516 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load1"
worst = "cell_rise -2.45 % at slew 0.9516 ns, load 0.0312 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load2"
worst = "cell_fall -2.25 % at slew 0.9516 ns, load 0.0519 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load3"
worst = "fall_transition +2.59 % at slew 0.9516 ns, load 0.0864 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew4 load4"
worst = "fall_transition +2.08 % at slew 0.9516 ns, load 0.144 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load0"
worst = "cell_rise -13.77 % at slew 1.8852 ns, load 0.0122 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load1"
worst = "cell_rise -2.62 % at slew 1.8852 ns, load 0.0312 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load2"
worst = "cell_rise -2.57 % at slew 1.8852 ns, load 0.0519 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load3"
worst = "cell_rise -2.48 % at slew 1.8852 ns, load 0.0864 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load4"
worst = "fall_transition +2.31 % at slew 1.8852 ns, load 0.144 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x1 slew5 load5"
worst = "fall_transition +2.35 % at slew 1.8852 ns, load 0.24 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew0 load0"
worst = "fall_transition +6.16 % at slew 0.0576 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew1 load0"
worst = "cell_fall -11.38 % at slew 0.135 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew2 load0"
worst = "cell_rise -16.42 % at slew 0.252 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew2 load1"
worst = "fall_transition +2.15 % at slew 0.252 ns, load 0.1248 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load0"
worst = "cell_rise -18.22 % at slew 0.4848 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load1"
worst = "cell_fall -2.01 % at slew 0.4848 ns, load 0.1248 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew3 load2"
worst = "fall_transition +2.43 % at slew 0.4848 ns, load 0.2076 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load0"
worst = "cell_rise -18.41 % at slew 0.9516 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load1"
worst = "cell_rise -2.49 % at slew 0.9516 ns, load 0.1248 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load2"
worst = "cell_fall -2.28 % at slew 0.9516 ns, load 0.2076 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load3"
worst = "fall_transition +2.59 % at slew 0.9516 ns, load 0.3456 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew4 load4"
worst = "fall_transition +2.09 % at slew 0.9516 ns, load 0.576 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load0"
worst = "cell_rise -18.22 % at slew 1.8852 ns, load 0.0473 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load1"
worst = "cell_rise -2.66 % at slew 1.8852 ns, load 0.1248 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load2"
worst = "cell_rise -2.60 % at slew 1.8852 ns, load 0.2076 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load3"
worst = "cell_rise -2.50 % at slew 1.8852 ns, load 0.3456 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load4"
worst = "fall_transition +2.29 % at slew 1.8852 ns, load 0.576 pF"

[[miss]]
point = "slow_1p08V_125C clatchet_inv_x4 slew5 load5"
worst = "fall_transition +2.36 % at slew 1.8852 ns, load 0.96 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew0 load0"
worst = "cell_fall -3.33 % at slew 0.0576 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew1 load0"
worst = "rise_transition +4.21 % at slew 0.135 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew2 load0"
worst = "rise_transition +5.80 % at slew 0.252 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew3 load0"
worst = "rise_transition +5.96 % at slew 0.4848 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew4 load0"
worst = "cell_fall -5.28 % at slew 0.9516 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_buf_x2 slew5 load0"
worst = "cell_fall -5.50 % at slew 1.8852 ns, load 0.0239 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew0 load0"
worst = "fall_transition +8.41 % at slew 0.0576 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew1 load0"
worst = "cell_fall -11.21 % at slew 0.135 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew2 load0"
worst = "cell_rise -13.14 % at slew 0.252 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew2 load2"
worst = "fall_transition +2.06 % at slew 0.252 ns, load 0.0519 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load0"
worst = "cell_rise -13.40 % at slew 0.4848 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load1"
worst = "cell_rise -2.36 % at slew 0.4848 ns, load 0.0312 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load2"
worst = "cell_fall -2.09 % at slew 0.4848 ns, load 0.0519 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew3 load3"
worst = "fall_transition +2.32 % at slew 0.4848 ns, load 0.0864 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load0"
worst = "cell_rise -13.31 % at slew 0.9516 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load1"
worst = "cell_rise -2.52 % at slew 0.9516 ns, load 0.0312 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load2"
worst = "cell_rise -2.50 % at slew 0.9516 ns, load 0.0519 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load3"
worst = "cell_fall -2.33 % at slew 0.9516 ns, load 0.0864 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load4"
worst = "fall_transition +2.38 % at slew 0.9516 ns, load 0.144 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew4 load5"
worst = "fall_transition +2.04 % at slew 0.9516 ns, load 0.24 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load0"
worst = "cell_rise -13.35 % at slew 1.8852 ns, load 0.0122 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load1"
worst = "cell_rise -2.53 % at slew 1.8852 ns, load 0.0312 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load2"
worst = "cell_rise -2.60 % at slew 1.8852 ns, load 0.0519 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load3"
worst = "cell_rise -2.61 % at slew 1.8852 ns, load 0.0864 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load4"
worst = "cell_rise -2.52 % at slew 1.8852 ns, load 0.144 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x1 slew5 load5"
worst = "rise_transition +2.06 % at slew 1.8852 ns, load 0.24 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew0 load0"
worst = "cell_fall -9.29 % at slew 0.0576 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew1 load0"
worst = "cell_fall -15.81 % at slew 0.135 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew2 load0"
worst = "cell_rise -17.65 % at slew 0.252 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew2 load2"
worst = "fall_transition +2.08 % at slew 0.252 ns, load 0.2076 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load0"
worst = "cell_rise -17.74 % at slew 0.4848 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load1"
worst = "cell_rise -2.40 % at slew 0.4848 ns, load 0.1248 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load2"
worst = "cell_fall -2.13 % at slew 0.4848 ns, load 0.2076 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew3 load3"
worst = "fall_transition +2.33 % at slew 0.4848 ns, load 0.3456 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load0"
worst = "cell_rise -17.57 % at slew 0.9516 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load1"
worst = "cell_rise -2.56 % at slew 0.9516 ns, load 0.1248 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load2"
worst = "cell_rise -2.53 % at slew 0.9516 ns, load 0.2076 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load3"
worst = "cell_fall -2.35 % at slew 0.9516 ns, load 0.3456 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load4"
worst = "fall_transition +2.37 % at slew 0.9516 ns, load 0.576 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew4 load5"
worst = "fall_transition +2.05 % at slew 0.9516 ns, load 0.96 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load0"
worst = "cell_rise -17.57 % at slew 1.8852 ns, load 0.0473 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load1"
worst = "cell_rise -2.56 % at slew 1.8852 ns, load 0.1248 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load2"
worst = "cell_rise -2.62 % at slew 1.8852 ns, load 0.2076 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load3"
worst = "cell_rise -2.63 % at slew 1.8852 ns, load 0.3456 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load4"
worst = "cell_rise -2.53 % at slew 1.8852 ns, load 0.576 pF"

[[miss]]
point = "typ_1p20V_25C clatchet_inv_x4 slew5 load5"
worst = "rise_transition +2.06 % at slew 1.8852 ns, load 0.96 pF"
