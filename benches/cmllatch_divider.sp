* apvet_cmllatch: two latches as a divide-by-two, at 50 MHz and at their highest rate
.include $ROOT/benches/cml_sizes.sp
.param swing=0.25
.param div_period=20n div_edge=100p

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd-swing}

* divide-by-two whose outputs clock the next divide-by-two, as in a divider column
irefdiv vdd irefdiv {iref}
xbiasdiv irefdiv vbndiv vdd 0 apvet_cmlbias
vdivclk divclk 0 pulse({vdd-swing} {vdd} 0 {div_edge} {div_edge} {div_period/2-div_edge} {div_period})
vdivclkb divclkb 0 pulse({vdd} {vdd-swing} 0 {div_edge} {div_edge} {div_period/2-div_edge} {div_period})
xmaster slaveqb slaveq divclk divclkb masterq masterqb vbndiv vdd 0 apvet_cmllatch
xslave masterq masterqb divclkb divclk slaveq slaveqb vbndiv vdd 0 apvet_cmllatch
xnextmaster nextslaveqb nextslaveq slaveq slaveqb nextmasterq nextmasterqb vbndiv vdd 0
+ apvet_cmllatch
xnextslave nextmasterq nextmasterqb slaveqb slaveq nextslaveq nextslaveqb vbndiv vdd 0
+ apvet_cmllatch

* every latch would power up with Q equal to QB, so the transient starts from stored 1s
.ic v(masterq)={vdd} v(masterqb)={vdd-swing} v(slaveq)={vdd} v(slaveqb)={vdd-swing}
+ v(nextmasterq)={vdd} v(nextmasterqb)={vdd-swing} v(nextslaveq)={vdd}
+ v(nextslaveqb)={vdd-swing}

.control
* divide-by-two at 50 MHz over four output periods
* the window starts two clock periods in and is sampled every 10 ps, so a clock period is 2000
* samples. Each latch is read at the end of its hold phase, the master as CLK starts to rise
* and the slave as it starts to fall.
alterparam div_period = 20n
alterparam div_edge = 100p
reset
tran 10p 200n 40n 200p
linearize v(masterq) v(masterqb) v(slaveq) v(slaveqb) v(high) v(low)
let stated = v(high)[0] - v(low)[0]
let master = v(masterq) - v(masterqb)
let slave = v(slaveq) - v(slaveqb)
let n = length(slave)
let above = slave gt 0
let toggles = mean(abs(above[1,n-1] - above[0,n-2]))*(n-1)
let weakest = 1
let alternations = 0
let k = 0
repeat 8
  let held_master = master[2000*k + 2000]
  let held_slave = slave[2000*k + 1000]
  if abs(held_master) lt weakest
    let weakest = abs(held_master)
  end
  if abs(held_slave) lt weakest
    let weakest = abs(held_slave)
  end
  if k gt 0
    if held_slave*previous lt 0
      let alternations = alternations + 1
    end
  end
  let previous = held_slave
  let k = k + 1
end
echo "50 MHz: $&toggles toggles, $&alternations alternations, weakest held level $&weakest V"
let divide_50mhz = (toggles eq 8) and (alternations eq 7) and (weakest ge stated)
print divide_50mhz
destroy all

* toggle rate, bounds first and then five halvings
* a trial divides when the half-rate part of the first slave's Q - QB reaches 0.1 V. Past the
* toggle rate it falls to a few mV within one step of the search, but near the rate it is well
* under the stated swing, so the figure is where the divider still divides, not where it
* keeps its swing.
set low_ghz = 1
set high_ghz = 4
set bracketed = 1
foreach trial 1 2 3 4 5 6 7
  if $trial eq 1
    set ghz = $low_ghz
  else
    if $trial eq 2
      set ghz = $high_ghz
    else
      let middle = ($low_ghz + $high_ghz)/2
      set ghz = "$&middle"
    end
  end
  let period = 1e-9/$ghz
  * above 2.5 GHz the ramps shorten to a quarter period, so the clock still reaches both levels
  let clock_edge = period/4
  if clock_edge gt 100p
    let clock_edge = 100p
  end
  let step = period/32
  let settled = 16*period
  let stop = 32*period
  set period = "$&period"
  set clock_edge = "$&clock_edge"
  set step = "$&step"
  set settled = "$&settled"
  set stop = "$&stop"
  alterparam div_period = $period
  alterparam div_edge = $clock_edge
  reset
  tran $step $stop $settled $step
  linearize v(slaveq) v(slaveqb)
  let slave = v(slaveq) - v(slaveqb)
  let n = length(slave)
  let x = slave[0,n-2]
  let angle = pi*$ghz*1e9*(time[0,n-2] - $settled)
  let amplitude = 2*sqrt(mean(x*cos(angle))^2 + mean(x*sin(angle))^2)
  let divides = amplitude ge 0.1
  echo "toggle trial $trial at $ghz GHz: f/2 amplitude $&amplitude V"
  if $trial eq 1
    if divides eq 0
      echo "Error: toggle_ghz: the divider fails at the lower bound, $low_ghz GHz"
      set bracketed = 0
      break
    end
  end
  if $trial eq 2
    if divides eq 1
      echo "Error: toggle_ghz: the divider still divides at the upper bound, $high_ghz GHz"
      set bracketed = 0
      break
    end
  end
  if $trial gt 2
    if divides eq 1
      set low_ghz = $ghz
    else
      set high_ghz = $ghz
    end
  end
  destroy all
end
if $bracketed eq 1
  let toggle_ghz = $low_ghz
  print toggle_ghz
end
.endc
.end
