* apvet_clkgate_1 static power, clock high over a latched 0 with EN high, typical corner
* the extracted cells hold only low-voltage MOS devices
.lib ${models}/cornerMOSlv.lib mos_tt
.temp 25
.include ${netlist}
.option abstol=1e-15 reltol=1e-6 vntol=1e-7

Vvdd vdd 0 1.2
Vvss vss 0 0
Ven en 0 1.2
Vclk clk 0 1.2
X1 clk en gclk vdd vss apvet_clkgate_1

* CLK high closes the latch on store low, so the NAND output stays high and GCLK low
.nodeset v(x1.store)=0 v(x1.store_n)=1.2 v(x1.gate_n)=1.2 v(gclk)=0

.control
op
let power = -(1.2 * i(vvdd) + 1.2 * i(ven) + 1.2 * i(vclk))
print power
print v(gclk)
quit
.endc
.end
