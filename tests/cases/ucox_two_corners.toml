[[point]]
corner = "typ_1p20V_25C"
length_um = 0.13
finger_um = 1.25
ucox_ua_v2 = 146.07
vth_v = 0.4152
peak_ucox_ua_v2 = 207.22

[[point]]
corner = "typ_1p20V_25C"
length_um = 0.5
finger_um = 1.25
ucox_ua_v2 = 293.98
vth_v = 0.2777
peak_ucox_ua_v2 = 313.36

[[point]]
corner = "slow_1p08V_125C"
length_um = 0.13
finger_um = 1.25
ucox_ua_v2 = 115.89
vth_v = 0.4010
peak_ucox_ua_v2 = 142.66

[[point]]
corner = "slow_1p08V_125C"
length_um = 0.5
finger_um = 1.25
ucox_ua_v2 = 172.12
vth_v = 0.2482
peak_ucox_ua_v2 = 181.09
