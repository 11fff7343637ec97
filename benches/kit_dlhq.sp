* sg13g2_dlhq_1 delays and output slews at one table point, typical corner
.include ../extracted/sg13g2_dlhq_1.spice
.lib cornerMOSlv.lib mos_tt
.temp 25

* table point: input slew (20-80%) and load. The events below are 2 ns apart,
* so a slew above about 0.5 ns or a load above about 0.1 pF needs them spread.
.param slew=100p load=12f
.param vdd=1.2 ramp={slew/0.6}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vgate gate 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0 3n 0 {3n+ramp} {vdd})
Vd d 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 5n {vdd} {5n+ramp} 0 7n 0 {7n+ramp} {vdd})
X1 q d gate vdd vss sg13g2_dlhq_1
Cq q 0 {load}

* Q is cleared while GATE is high and holds through D rising at 2 ns. It then
* follows GATE rising at 3 ns, and D falling at 5 ns and rising at 7 ns.
.tran 1p 9n 0 2p

.meas tran point_slew param='slew'
.meas tran point_load param='load'
.meas tran q_held find v(q) at=2.9n
.meas tran gate_q_rise trig v(gate) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran q_rise_slew trig v(q) val={0.2*vdd} rise=1 targ v(q) val={0.8*vdd} rise=1
.meas tran d_q_fall trig v(d) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran q_fall_slew trig v(q) val={0.8*vdd} fall=1 targ v(q) val={0.2*vdd} fall=1
.meas tran d_q_rise trig v(d) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=2

.end
