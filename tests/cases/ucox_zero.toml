[[point]]
corner = "typ_1p20V_25C"
length_um = 0.13
finger_um = 1.25
ucox_ua_v2 = 0
vth_v = 0.3810
peak_ucox_ua_v2 = 207.22
