[[point]]
corner = "typ_1p20V_25C"
length_um = 0.13
finger_um = 1.25
ucox_ua_v2 = 146.07
vth_v = 0.4152
peak_ucox_ua_v2 = 207.22

[[point]]
corner = "slow_1p08V_125C"
length_um = 0.13
finger_um = 2.5
ucox_ua_v2 = 115.89
vth_v = 0.4010
peak_ucox_ua_v2 = 142.66
