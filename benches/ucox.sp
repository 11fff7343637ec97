* sg13_lv_nmos uCox and threshold at the CML data pair's current density
* Each device is diode connected, so it stays saturated over the whole sweep. uCox and
* the threshold come from the secant of sqrt(Id) against Vgs between the two current
* densities below, which bracket the pair's 200 uA across about 10 um. A fit at the peak
* slope (near 90 uA/um) reads too high and oversizes the pair.
* Each device is eight fingers of the width that the CML cells draw, because at equal
* current density a narrow finger needs up to 50 mV more gate voltage than a 10 um one.

.param finger=1.25u fingers=8 w={finger*fingers} jlow=13 jhigh=26
.param ilow={jlow*w} ihigh={jhigh*w}

vg g 0 0.6
vm130 g d130 0
xm130 d130 d130 0 0 sg13_lv_nmos w={finger} l=0.13u m={fingers}
vm500 g d500 0
xm500 d500 d500 0 0 sg13_lv_nmos w={finger} l=0.5u m={fingers}

* copies 1 mV higher, for the slope of sqrt(Id) and its peak, against which the fit is compared
vstep gstep g 1m
vmstep130 gstep dstep130 0
xmstep130 dstep130 dstep130 0 0 sg13_lv_nmos w={finger} l=0.13u m={fingers}
vmstep500 gstep dstep500 0
xmstep500 dstep500 dstep500 0 0 sg13_lv_nmos w={finger} l=0.5u m={fingers}

* signoff runs a bench only on a library cell, so the bias cell stands beside the fit
.include $ROOT/build/extracted/apvet_cmlbias.spice
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 apvet_cmlbias

.dc vg 0.1 1.1 0.001

.meas dc vlow130 when i(vm130)={ilow}
.meas dc vhigh130 when i(vm130)={ihigh}
.meas dc vlow500 when i(vm500)={ilow}
.meas dc vhigh500 when i(vm500)={ihigh}
.meas dc finger_um param='finger*1e6'
.meas dc ucox_l130_ua_v2 param='2*0.13e-6/w*((sqrt(ihigh)-sqrt(ilow))/(vhigh130-vlow130))^2*1e6'
.meas dc vth_l130_v param='vlow130-sqrt(ilow)*(vhigh130-vlow130)/(sqrt(ihigh)-sqrt(ilow))'
.meas dc ucox_l500_ua_v2 param='2*0.5e-6/w*((sqrt(ihigh)-sqrt(ilow))/(vhigh500-vlow500))^2*1e6'
.meas dc vth_l500_v param='vlow500-sqrt(ilow)*(vhigh500-vlow500)/(sqrt(ihigh)-sqrt(ilow))'
.meas dc slope130 max par('(sqrt(i(vmstep130))-sqrt(i(vm130)))/1m')
.meas dc slope500 max par('(sqrt(i(vmstep500))-sqrt(i(vm500)))/1m')
.meas dc peak_ucox_l130_ua_v2 param='2*0.13e-6/w*slope130^2*1e6'
.meas dc peak_ucox_l500_ua_v2 param='2*0.5e-6/w*slope500^2*1e6'

.end
