* apvet_cmlbias into a 20-unit tail: mirror current over the tail's drain range
.include $ROOT/benches/cml_sizes.sp

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vdd 0 apvet_cmlbias

vdrain drain 0 0.4
xtail drain vbn 0 0 sg13_lv_nmos w={finger} l={tail_l} m={tail_units*tail_unit_fingers}

.dc vdrain 0.30 0.50 0.01
.meas dc mirror_min_ua min par('-1e6*i(vdrain)')
.meas dc mirror_max_ua max par('-1e6*i(vdrain)')
.meas dc vbn_v find v(vbn) at=0.4
.end
