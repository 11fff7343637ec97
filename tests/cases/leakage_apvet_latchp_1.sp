* apvet_latchp_1 static power, closed on a stored 1 with D high, typical corner
* the extracted cells hold only low-voltage MOS devices
.lib ${models}/cornerMOSlv.lib mos_tt
.temp 25
.include ${netlist}
.option abstol=1e-15 reltol=1e-6 vntol=1e-7

Vvdd vdd 0 1.2
Vvss vss 0 0
Vd d 0 1.2
Vclk clk 0 0
X1 d clk q vdd vss apvet_latchp_1

* CLK low holds the feedback loop, with store_n low and store and Q high
.nodeset v(x1.store_n)=0 v(x1.store)=1.2 v(q)=1.2

.control
op
let power = -(1.2 * i(vvdd) + 1.2 * i(vd) + 0 * i(vclk))
print power
print v(q)
quit
.endc
.end
