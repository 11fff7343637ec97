* apvet_cmllatch: two latches as a divide-by-two, at 50 MHz and at their highest rates
.include $ROOT/benches/cml_sizes.sp
.param swing={vo}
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

* toggle rates, both judged on every trial's transient
* a trial divides when the half-rate part of the first slave's Q - QB reaches 0.1 V. It is
* usable when it divides and Q and QB each swing at least vo peak to peak in every one of the
* window's eight output periods. Near the toggle rate the divider still divides with well
* under vo, so the two rates differ.
* rates pass between trials as variables of six digits, so the bounds and the resolution are
* kept to eighths of a GHz, which those digits hold exactly
set low_ghz = 0.5
set high_ghz = 4.5
set resolution_ghz = 0.125
set toggle_low = $low_ghz
set toggle_high = $high_ghz
set usable_low = $low_ghz
set usable_high = $high_ghz
set toggle_open = 1
set usable_open = 1

* the bounds are shared, and each later trial halves the wider open bracket. While the two
* brackets are still one, a trial halves both, so nine trials after the bounds bring both to
* the resolution even when the first one splits them.
foreach trial 1 2 3 4 5 6 7 8 9 10 11
  if $trial eq 1
    set ghz = $low_ghz
  else
    if $trial eq 2
      set ghz = $high_ghz
    else
      let toggle_width = $toggle_open*($toggle_high - $toggle_low)
      let usable_width = $usable_open*($usable_high - $usable_low)
      if (toggle_width le $resolution_ghz) and (usable_width le $resolution_ghz)
        break
      end
      if toggle_width ge usable_width
        let middle = ($toggle_low + $toggle_high)/2
      else
        let middle = ($usable_low + $usable_high)/2
      end
      set ghz = "$&middle"
    end
  end

  * clock and transient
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

  * half-rate part of the first slave's Q - QB
  * ngspice clips an index past the end of a vector with only a warning, and takes a condition
  * that it cannot evaluate as false. A trial that lacks a waveform or the window's 16 clock
  * periods of 32 samples, end point included, therefore ends both searches here.
  linearize v(slaveq) v(slaveqb) v(high) v(low)
  let n = 0
  let n = length(v(slaveq) + v(slaveqb) + v(high) + v(low))
  if n ne 513
    echo "Error: toggle_ghz, usable_toggle_ghz: trial $trial has $&n of 513 samples"
    set toggle_open = 0
    set usable_open = 0
    break
  end
  let slave = v(slaveq) - v(slaveqb)
  let x = slave[0,n-2]
  let angle = pi*$ghz*1e9*(time[0,n-2] - $settled)
  let amplitude = 2*sqrt(mean(x*cos(angle))^2 + mean(x*sin(angle))^2)
  let divides = amplitude ge 0.1

  * least swing of Q and QB over the output periods
  let stated = v(high)[0] - v(low)[0]
  let q = v(slaveq)
  let qb = v(slaveqb)
  let spans = vector(16)
  let k = 0
  repeat 8
    let spans[2*k] = vecmax(q[64*k,64*k+63]) - vecmin(q[64*k,64*k+63])
    let spans[2*k+1] = vecmax(qb[64*k,64*k+63]) - vecmin(qb[64*k,64*k+63])
    let k = k + 1
  end
  let least = vecmin(spans)
  let usable = divides and (least ge stated)
  echo "trial $trial at $ghz GHz: f/2 amplitude $&amplitude V, least swing $&least V"

  * bounds
  if $trial eq 1
    if divides eq 0
      echo "Error: toggle_ghz: the divider fails at the lower bound, $low_ghz GHz"
      set toggle_open = 0
    end
    if usable eq 0
      echo "Error: usable_toggle_ghz: the outputs swing under vo at the lower bound, $low_ghz GHz"
      set usable_open = 0
    end
  end
  if $trial eq 2
    if ($toggle_open eq 1) and (divides eq 1)
      echo "Error: toggle_ghz: the divider still divides at the upper bound, $high_ghz GHz"
      set toggle_open = 0
    end
    if ($usable_open eq 1) and (usable eq 1)
      echo "Error: usable_toggle_ghz: the outputs still swing vo at the upper bound, $high_ghz GHz"
      set usable_open = 0
    end
  end

  * brackets
  if $trial gt 2
    if ($ghz gt $toggle_low) and ($ghz lt $toggle_high)
      if divides eq 1
        set toggle_low = $ghz
      else
        set toggle_high = $ghz
      end
    end
    if ($ghz gt $usable_low) and ($ghz lt $usable_high)
      if usable eq 1
        set usable_low = $ghz
      else
        set usable_high = $ghz
      end
    end
  end
  destroy all
  if ($toggle_open eq 0) and ($usable_open eq 0)
    break
  end
end

* figures, only from a bracket that reached the resolution
if $toggle_open eq 1
  if $toggle_high - $toggle_low le $resolution_ghz
    let toggle_ghz = $toggle_low
    print toggle_ghz
  else
    echo "Error: toggle_ghz: the search ends between $toggle_low and $toggle_high GHz"
  end
end
if $usable_open eq 1
  if $usable_high - $usable_low le $resolution_ghz
    let usable_toggle_ghz = $usable_low
    print usable_toggle_ghz
  else
    echo "Error: usable_toggle_ghz: the search ends between $usable_low and $usable_high GHz"
  end
end
.endc
.end
