* CML data pair: share of the tail current steered with the stated swing across the pair
.include $ROOT/benches/cml_sizes.sp

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vdd 0 apvet_cmlbias

vmp vdd loadp 0
vmn vdd loadn 0
xrp loadp outp 0 rppd w={load_w} l={load_l} b=0 m=1
xrn loadn outn 0 rppd w={load_w} l={load_l} b=0 m=1
xp outp inp source 0 sg13_lv_nmos w={finger} l={pair_l} m={pair_fingers}
xn outn inn source 0 sg13_lv_nmos w={finger} l={pair_l} m={pair_fingers}
xclock source vdd tail 0 sg13_lv_nmos w={finger} l={pair_l} m={clock_fingers}
xtail tail vbn 0 0 sg13_lv_nmos w={finger} l={tail_l} m={tail_units*tail_unit_fingers}

vinp inp 0 {vdd}
einn inn vdd difference 0 -1
vdif difference 0 0

.dc vdif 0 0.5 0.005
.meas dc steer_pct find par('100*i(vmp)/(i(vmp)+i(vmn))') at={vo}
.meas dc steer_025_pct find par('100*i(vmp)/(i(vmp)+i(vmn))') at=0.25
.meas dc tail_ua find par('1e6*(i(vmp)+i(vmn))') at={vo}
.end
