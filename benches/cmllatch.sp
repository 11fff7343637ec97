* apvet_cmllatch: levels, current, hold margin and delays
.include $ROOT/benches/cml_sizes.sp
.param swing={vo} edge=100p phase=1.5n

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd-swing}

* latch under test
* Q tracks 0, holds it against D, opens to 1, follows D down and up, holds 1 against D and
* opens to 0, one phase apart
iref vdd iref {iref}
xbias iref vbn vdd 0 apvet_cmlbias
vclk clk 0 dc {vdd} pwl(0 {vdd} {phase} {vdd} {phase+edge} {vdd-swing}
+ {3*phase} {vdd-swing} {3*phase+edge} {vdd} {6*phase} {vdd} {6*phase+edge} {vdd-swing}
+ {8*phase} {vdd-swing} {8*phase+edge} {vdd})
vclkb clkb 0 dc {vdd-swing} pwl(0 {vdd-swing} {phase} {vdd-swing} {phase+edge} {vdd}
+ {3*phase} {vdd} {3*phase+edge} {vdd-swing} {6*phase} {vdd-swing} {6*phase+edge} {vdd}
+ {8*phase} {vdd} {8*phase+edge} {vdd-swing})
vd d 0 dc {vdd} pwl(0 {vdd-swing} {2*phase} {vdd-swing} {2*phase+edge} {vdd}
+ {4*phase} {vdd} {4*phase+edge} {vdd-swing} {5*phase} {vdd-swing} {5*phase+edge} {vdd}
+ {7*phase} {vdd} {7*phase+edge} {vdd-swing})
vdb db 0 dc {vdd-swing} pwl(0 {vdd} {2*phase} {vdd} {2*phase+edge} {vdd-swing}
+ {4*phase} {vdd-swing} {4*phase+edge} {vdd} {5*phase} {vdd} {5*phase+edge} {vdd-swing}
+ {7*phase} {vdd-swing} {7*phase+edge} {vdd})
vlatch vdd supply 0
xdut d db clk clkb q qb vbn supply 0 apvet_cmllatch
ipullq q 0 0
ipullqb qb 0 0

* fan-out, a latch on the other clock phase as in a divider
xfanout q qb clkb clk fanq fanqb vbn vdd 0 apvet_cmllatch

.control
* tracking levels and current
op
let high = v(high)
let low = v(low)
set high = "$&high"
set low = "$&low"
let tail_ua = 1e6*i(vlatch)
let power_uw = v(vdd)*tail_ua
print tail_ua power_uw
let level = v(q)
set q_one = "$&level"
let level = v(qb)
set qb_one = "$&level"
alter vd dc = $low
alter vdb dc = $high
op
let swing_q = $q_one - v(q)
let swing_qb = v(qb) - $qb_one
let swing_v = (swing_q + swing_qb)/2 - abs(swing_q - swing_qb)/2
print swing_v
destroy all

* hold levels and margin, D opposing the stored state
* the margin is the current drawn out of the high output to ground. Each sweep starts with
* 200 uA, about the whole tail, pushed into that output instead, where only the wanted state
* exists, because an operating point of a holding latch may land in either state or between.
alter vclk dc = $low
alter vclkb dc = $high
dc ipullq -200u 250u 1u
meas dc hold_q_one find v(q) at=0
meas dc hold_qb_one find v(qb) at=0
meas dc flip_one when v(q)=v(qb)
meas dc hold_tail_one find i(vlatch) at=0
set hold_tail_one = "$&hold_tail_one"
set hold_q_one = "$&hold_q_one"
set hold_qb_one = "$&hold_qb_one"
set flip_one = "$&flip_one"
alter vd dc = $high
alter vdb dc = $low
dc ipullqb -200u 250u 1u
meas dc hold_q_zero find v(q) at=0
meas dc hold_qb_zero find v(qb) at=0
meas dc flip_zero when v(qb)=v(q)
meas dc hold_tail_zero find i(vlatch) at=0
let hold_q = $hold_q_one - hold_q_zero
let hold_qb = hold_qb_zero - $hold_qb_one
let hold_swing_v = (hold_q + hold_qb)/2 - abs(hold_q - hold_qb)/2
let hold_margin_ua = 1e6*(($flip_one + flip_zero)/2 - abs($flip_one - flip_zero)/2)
let hold_tail_ua = 1e6*(($hold_tail_one + hold_tail_zero)/2 - abs($hold_tail_one - hold_tail_zero)/2)
print hold_swing_v hold_margin_ua hold_tail_ua
destroy all

* delays at the zero crossings of the differential signals, the later of rise and fall
tran 1p 13.5n 0 10p
let clock = v(clk) - v(clkb)
let data = v(d) - v(db)
let out = v(q) - v(qb)
meas tran clk_q_rise trig clock val=0 rise=1 targ out val=0 rise=1
meas tran clk_q_fall trig clock val=0 rise=2 targ out val=0 fall=2
meas tran d_q_fall trig data val=0 fall=1 targ out val=0 fall=1
meas tran d_q_rise trig data val=0 rise=2 targ out val=0 rise=2
let clk_q_ps = 1e12*((clk_q_rise + clk_q_fall)/2 + abs(clk_q_rise - clk_q_fall)/2)
let d_q_ps = 1e12*((d_q_rise + d_q_fall)/2 + abs(d_q_rise - d_q_fall)/2)
if (clk_q_rise le 0) or (clk_q_fall le 0) or (d_q_rise le 0) or (d_q_fall le 0)
  echo "Error: clk_q_ps, d_q_ps: Q crossed before the edge that should move it"
else
  print clk_q_ps d_q_ps
end
destroy all
.endc
.end
