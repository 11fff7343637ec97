# a finger search that stops at six fingers, for the size tests
swing_v = 0.33
load_l_um = 3.790
formula_fingers = 4
pair_fingers = 6
corner = "slow_1p08V_125C"

[[count]]
fingers = 4
"slow_1p08V_125C" = 97.5
"typ_1p20V_25C" = 98.7

[[count]]
fingers = 5
"slow_1p08V_125C" = 98.999
"typ_1p20V_25C" = 99.1

[[count]]
fingers = 6
"slow_1p08V_125C" = 99.0
"typ_1p20V_25C" = 99.4
