* apvet_clkmux2_1 driven by PDK cells, and a clock path of the slice's cells
.param edge=10p t_rise=1n t_fall=4n
.param load=12f

vdd vdd 0 {vdd}

* sharp edges into the drivers: up for the buffers and down for the inverter, so every pin
* rises at t_rise and falls at t_fall
vup up 0 pwl(0 0 {t_rise} 0 {t_rise+edge} {vdd} {t_fall} {vdd} {t_fall+edge} 0)
vdown down 0 pwl(0 {vdd} {t_rise} {vdd} {t_rise+edge} 0 {t_fall} 0 {t_fall+edge} {vdd})

* A0 selected (S low, A1 low)
xinv_1_a0 a0_inv_1 down vdd 0 sg13g2_inv_1
xmux_inv_1_a0 a0_inv_1 0 0 x_inv_1_a0 vdd 0 apvet_clkmux2_1
cinv_1_a0 x_inv_1_a0 0 {load}
xbuf_1_a0 a0_buf_1 up vdd 0 sg13g2_buf_1
xmux_buf_1_a0 a0_buf_1 0 0 x_buf_1_a0 vdd 0 apvet_clkmux2_1
cbuf_1_a0 x_buf_1_a0 0 {load}
xbuf_4_a0 a0_buf_4 up vdd 0 sg13g2_buf_4
xmux_buf_4_a0 a0_buf_4 0 0 x_buf_4_a0 vdd 0 apvet_clkmux2_1
cbuf_4_a0 x_buf_4_a0 0 {load}

* A1 selected (S high, A0 low)
xinv_1_a1 a1_inv_1 down vdd 0 sg13g2_inv_1
xmux_inv_1_a1 0 a1_inv_1 vdd x_inv_1_a1 vdd 0 apvet_clkmux2_1
cinv_1_a1 x_inv_1_a1 0 {load}
xbuf_1_a1 a1_buf_1 up vdd 0 sg13g2_buf_1
xmux_buf_1_a1 0 a1_buf_1 vdd x_buf_1_a1 vdd 0 apvet_clkmux2_1
cbuf_1_a1 x_buf_1_a1 0 {load}
xbuf_4_a1 a1_buf_4 up vdd 0 sg13g2_buf_4
xmux_buf_4_a1 0 a1_buf_4 vdd x_buf_4_a1 vdd 0 apvet_clkmux2_1
cbuf_4_a1 x_buf_4_a1 0 {load}

* clock path: sg13g2_buf_2 into the clock gate (enabled, latched while CLK is low at the
* start), the mux on A0, the latch held transparent, and the mux on A1
xpath_buf path_clk up vdd 0 sg13g2_buf_2
xpath_gate path_clk vdd path_gclk vdd 0 apvet_clkgate_1
xpath_mux0 path_gclk 0 0 path_x0 vdd 0 apvet_clkmux2_1
xpath_latch path_x0 vdd path_q vdd 0 apvet_latchp_1
xpath_mux1 0 path_q vdd path_x1 vdd 0 apvet_clkmux2_1
cpath path_x1 0 {load}

.tran 1p 7n 0 1p

* each pin's 20-80% slew and its delay to X at 50%
.meas tran inv_1_a0_rise_slew trig v(a0_inv_1) val='0.2*vdd' rise=1 targ v(a0_inv_1) val='0.8*vdd' rise=1
.meas tran inv_1_a0_fall_slew trig v(a0_inv_1) val='0.8*vdd' fall=1 targ v(a0_inv_1) val='0.2*vdd' fall=1
.meas tran inv_1_a0_rise_delay trig v(a0_inv_1) val='0.5*vdd' rise=1 targ v(x_inv_1_a0) val='0.5*vdd' rise=1
.meas tran inv_1_a0_fall_delay trig v(a0_inv_1) val='0.5*vdd' fall=1 targ v(x_inv_1_a0) val='0.5*vdd' fall=1
.meas tran buf_1_a0_rise_slew trig v(a0_buf_1) val='0.2*vdd' rise=1 targ v(a0_buf_1) val='0.8*vdd' rise=1
.meas tran buf_1_a0_fall_slew trig v(a0_buf_1) val='0.8*vdd' fall=1 targ v(a0_buf_1) val='0.2*vdd' fall=1
.meas tran buf_1_a0_rise_delay trig v(a0_buf_1) val='0.5*vdd' rise=1 targ v(x_buf_1_a0) val='0.5*vdd' rise=1
.meas tran buf_1_a0_fall_delay trig v(a0_buf_1) val='0.5*vdd' fall=1 targ v(x_buf_1_a0) val='0.5*vdd' fall=1
.meas tran buf_4_a0_rise_slew trig v(a0_buf_4) val='0.2*vdd' rise=1 targ v(a0_buf_4) val='0.8*vdd' rise=1
.meas tran buf_4_a0_fall_slew trig v(a0_buf_4) val='0.8*vdd' fall=1 targ v(a0_buf_4) val='0.2*vdd' fall=1
.meas tran buf_4_a0_rise_delay trig v(a0_buf_4) val='0.5*vdd' rise=1 targ v(x_buf_4_a0) val='0.5*vdd' rise=1
.meas tran buf_4_a0_fall_delay trig v(a0_buf_4) val='0.5*vdd' fall=1 targ v(x_buf_4_a0) val='0.5*vdd' fall=1
.meas tran inv_1_a1_rise_slew trig v(a1_inv_1) val='0.2*vdd' rise=1 targ v(a1_inv_1) val='0.8*vdd' rise=1
.meas tran inv_1_a1_fall_slew trig v(a1_inv_1) val='0.8*vdd' fall=1 targ v(a1_inv_1) val='0.2*vdd' fall=1
.meas tran inv_1_a1_rise_delay trig v(a1_inv_1) val='0.5*vdd' rise=1 targ v(x_inv_1_a1) val='0.5*vdd' rise=1
.meas tran inv_1_a1_fall_delay trig v(a1_inv_1) val='0.5*vdd' fall=1 targ v(x_inv_1_a1) val='0.5*vdd' fall=1
.meas tran buf_1_a1_rise_slew trig v(a1_buf_1) val='0.2*vdd' rise=1 targ v(a1_buf_1) val='0.8*vdd' rise=1
.meas tran buf_1_a1_fall_slew trig v(a1_buf_1) val='0.8*vdd' fall=1 targ v(a1_buf_1) val='0.2*vdd' fall=1
.meas tran buf_1_a1_rise_delay trig v(a1_buf_1) val='0.5*vdd' rise=1 targ v(x_buf_1_a1) val='0.5*vdd' rise=1
.meas tran buf_1_a1_fall_delay trig v(a1_buf_1) val='0.5*vdd' fall=1 targ v(x_buf_1_a1) val='0.5*vdd' fall=1
.meas tran buf_4_a1_rise_slew trig v(a1_buf_4) val='0.2*vdd' rise=1 targ v(a1_buf_4) val='0.8*vdd' rise=1
.meas tran buf_4_a1_fall_slew trig v(a1_buf_4) val='0.8*vdd' fall=1 targ v(a1_buf_4) val='0.2*vdd' fall=1
.meas tran buf_4_a1_rise_delay trig v(a1_buf_4) val='0.5*vdd' rise=1 targ v(x_buf_4_a1) val='0.5*vdd' rise=1
.meas tran buf_4_a1_fall_delay trig v(a1_buf_4) val='0.5*vdd' fall=1 targ v(x_buf_4_a1) val='0.5*vdd' fall=1

* the path from the clock gate's CLK to the last X, and each stage's input slew and delay
.meas tran path_gate_rise_slew trig v(path_clk) val='0.2*vdd' rise=1 targ v(path_clk) val='0.8*vdd' rise=1
.meas tran path_gate_fall_slew trig v(path_clk) val='0.8*vdd' fall=1 targ v(path_clk) val='0.2*vdd' fall=1
.meas tran path_gate_rise_delay trig v(path_clk) val='0.5*vdd' rise=1 targ v(path_gclk) val='0.5*vdd' rise=1
.meas tran path_gate_fall_delay trig v(path_clk) val='0.5*vdd' fall=1 targ v(path_gclk) val='0.5*vdd' fall=1
.meas tran path_mux0_rise_slew trig v(path_gclk) val='0.2*vdd' rise=1 targ v(path_gclk) val='0.8*vdd' rise=1
.meas tran path_mux0_fall_slew trig v(path_gclk) val='0.8*vdd' fall=1 targ v(path_gclk) val='0.2*vdd' fall=1
.meas tran path_mux0_rise_delay trig v(path_gclk) val='0.5*vdd' rise=1 targ v(path_x0) val='0.5*vdd' rise=1
.meas tran path_mux0_fall_delay trig v(path_gclk) val='0.5*vdd' fall=1 targ v(path_x0) val='0.5*vdd' fall=1
.meas tran path_latch_rise_slew trig v(path_x0) val='0.2*vdd' rise=1 targ v(path_x0) val='0.8*vdd' rise=1
.meas tran path_latch_fall_slew trig v(path_x0) val='0.8*vdd' fall=1 targ v(path_x0) val='0.2*vdd' fall=1
.meas tran path_latch_rise_delay trig v(path_x0) val='0.5*vdd' rise=1 targ v(path_q) val='0.5*vdd' rise=1
.meas tran path_latch_fall_delay trig v(path_x0) val='0.5*vdd' fall=1 targ v(path_q) val='0.5*vdd' fall=1
.meas tran path_mux1_rise_slew trig v(path_q) val='0.2*vdd' rise=1 targ v(path_q) val='0.8*vdd' rise=1
.meas tran path_mux1_fall_slew trig v(path_q) val='0.8*vdd' fall=1 targ v(path_q) val='0.2*vdd' fall=1
.meas tran path_mux1_rise_delay trig v(path_q) val='0.5*vdd' rise=1 targ v(path_x1) val='0.5*vdd' rise=1
.meas tran path_mux1_fall_delay trig v(path_q) val='0.5*vdd' fall=1 targ v(path_x1) val='0.5*vdd' fall=1
.meas tran path_rise_delay trig v(path_clk) val='0.5*vdd' rise=1 targ v(path_x1) val='0.5*vdd' rise=1
.meas tran path_fall_delay trig v(path_clk) val='0.5*vdd' fall=1 targ v(path_x1) val='0.5*vdd' fall=1
.end
