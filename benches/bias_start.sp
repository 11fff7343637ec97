* apvet_cmlbias starting eight 20-unit tails: VBN's lag 20 ns after IREF turns on
.include $ROOT/benches/cml_sizes.sp

vdd vdd 0 {vdd}
iref vdd iref pwl(0 0 1n 0 1.02n {iref})
xbias iref vbn vdd 0 apvet_cmlbias

vdrain drain 0 0.4
xtail drain vbn 0 0 sg13_lv_nmos w={finger} l={tail_l} m={8*tail_units*tail_unit_fingers}

.tran 10p 400n
.meas tran vbn_start find v(vbn) at=21n
.meas tran vbn_final find v(vbn) at=400n
.meas tran vbn_lag_pct param='100*(1-vbn_start/vbn_final)'
.end
