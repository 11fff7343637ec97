* apvet_latchp_1 setup time against the data ramp, typical corner
.include ../extracted/apvet_latchp_1.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 tclk=4n ramp=20p off=100p rise=1
.temp 25

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vclk clk 0 pwl(0 {vdd} {tclk} {vdd} {tclk+20p} 0)
Vd d 0 pwl(0 {vdd*(1-rise)} {tclk-off-ramp/2} {vdd*(1-rise)} {tclk-off+ramp/2} {vdd*rise})
X1 d clk q vdd vss apvet_latchp_1
Cq q 0 5f

* off is the time from D crossing 50% of VDD to CLK starting to fall
.control
set noaskquit
foreach r 20p 1n
  foreach dir 1 0
    foreach o -60p -40p -20p 0p 20p 40p 60p 80p 100p 120p 140p 160p 180p 200p 220p 240p 260p 280p 300p 320p 340p 360p 400p 450p 500p 600p
      alterparam ramp=$r
      alterparam rise=$dir
      alterparam off=$o
      reset
      tran 5p 7n
      meas tran qend find v(q) at=6.5n
      echo "ramp=$r rise=$dir off=$o q=$&qend"
    end
  end
end
quit
.endc
.end
