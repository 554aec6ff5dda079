Input-referred trim step of the OCTD comparator
* ---------------------------------------------------------------------------
* step.sp   Trim step of both lines from a word staircase
* ---------------------------------------------------------------------------

.param lead   = 50n
.param edge   = 1n
.param ramp   = 5n
.param input  = 2m
.param window = 5u
.param refine = 1

.csparam half   = {vdd/2}
.csparam top    = {0.9*vdd}
.csparam supply = {vdd}
.csparam middle = {vdd/2}
.csparam input  = {input}
.csparam lead   = {lead}
.csparam edge   = {edge}
.csparam ramp   = {ramp}
.csparam window = {window}
.csparam refine = {refine}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* Clock, inputs and words are set again by alter once the line is measured.
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {window} {2*window})
vinp  inp     0 pwl(0 {vdd/2} 1 {vdd/2})
vinn  inn     0 pwl(0 {vdd/2} 1 {vdd/2})
vw0   w0      0 pwl(0 {vdd} 1 {vdd})
vw1   w1      0 pwl(0 {vdd} 1 {vdd})
vw2   w2      0 pwl(0 {vdd} 1 {vdd})
vw3   w3      0 pwl(0 {vdd} 1 {vdd})
vw4   w4      0 pwl(0 {vdd} 1 {vdd})
vw5   w5      0 pwl(0 {vdd} 1 {vdd})
vw6   w6      0 pwl(0 {vdd} 1 {vdd})
btemp celsius 0 v=temper

xdut vdd vss clk inp inn w0 w1 w2 w3 w4 w5 w6 w0 w1 w2 w3 w4 w5 w6 out outb octd_comparator

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Corner and time step
* ---------------------------------------------------------------------------
* The corner is told by its temperature (tt 37 C, ss 0 C, ff 70 C), and the
* largest step is the line pair runner's for that corner. refine = 10 gives
* the run at a tenth of it, against which the step is checked.
op
let celsius = v(celsius)
let largest = 1n / refine
if celsius < 18.5
  let largest = 4n / refine
end
if celsius > 53.5
  let largest = 0.5n / refine
end
set largest = "$&largest"
set celsius = "$&celsius"

* ---------------------------------------------------------------------------
* Line delay
* ---------------------------------------------------------------------------
* One conversion at all ones sizes the clock, and stops once both outputs
* are high. Its window of 5 us holds the slowest line of every crossing
* with the varactors doubled (3.85 us at sf, 0 C and 0.95 V). The high phase is twice the slower line, which covers
* the doubled varactors (a line up to 1.34 times slower, at ss) in a clean
* run, and a faulted run measures its own line. The low phase is half the
* line and at least 100 ns, against a reset of 20 to 35 ns through the
* unstarved devices.
save v(clk) v(xdut.outp) v(xdut.outn)
stop when v(xdut.outp) > $&top when v(xdut.outn) > $&top
tran 1n $&window 0 $largest
delete all
let plus_first  = -1
let minus_first = -1
meas tran plus_first when v(xdut.outp)=$&half rise=1
meas tran minus_first when v(xdut.outn)=$&half rise=1
if (plus_first < 0) | (minus_first < 0)
  echo "Error: a line output did not cross VDD/2 within $&window s at all ones"
  quit
end
let slower = plus_first - lead - edge / 2
if minus_first > plus_first
  let slower = minus_first - lead - edge / 2
end
let high = 2 * slower
let low = slower / 2
if low < 100n
  let low = 100n
end
let period = high + low
let finish = lead + 10 * period

* A fast line at 0 C (ff at 1.05 V, 91 ns) spans only about 23 of the
* temperature's steps, and its gain read as noise, so the step is held to a
* 120th of the slower line. tt, ss and ff at 1.0 V keep the temperature's step.
let fine = slower / (120 * refine)
if $largest > fine
  set largest = "$&fine"
end
set period = "$&period"
set high   = "$&high"
set low    = "$&low"
set finish = "$&finish"
echo "step bench at $celsius C: line $&slower s, high $&high s, low $&low s, largest step $largest s"

* ---------------------------------------------------------------------------
* Staircase
* ---------------------------------------------------------------------------
* Both words are cleared together to x = 0 to 7 at 0 mV, then set to x = 0
* and 7 again at +2 mV for the gains, one conversion a period. A line's delay
* does not depend on the other line's word. Words and inputs change in the
* middle of the low phase before conversion k.
foreach k 1 2 3 4 5 6 7 8 9
  let change$k = lead + $k * period - low / 2
  let ramped$k = change$k + ramp
end
let pulse_width = high - edge
let upper = middle + input / 2
let lower = middle - input / 2
alter @vclk[pulse] = [ 0 $&supply $&lead $&edge $&edge $&pulse_width $&period ]
alter @vinp[pwl] = [ 0 $&middle $&change8 $&middle $&ramped8 $&upper ]
alter @vinn[pwl] = [ 0 $&middle $&change8 $&middle $&ramped8 $&lower ]
alter @vw0[pwl] = [ 0 $&supply $&change1 $&supply $&ramped1 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw1[pwl] = [ 0 $&supply $&change2 $&supply $&ramped2 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw2[pwl] = [ 0 $&supply $&change3 $&supply $&ramped3 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw3[pwl] = [ 0 $&supply $&change4 $&supply $&ramped4 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw4[pwl] = [ 0 $&supply $&change5 $&supply $&ramped5 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw5[pwl] = [ 0 $&supply $&change6 $&supply $&ramped6 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]
alter @vw6[pwl] = [ 0 $&supply $&change7 $&supply $&ramped7 0 $&change8 0 $&ramped8 $&supply $&change9 $&supply $&ramped9 0 ]

save v(clk) v(xdut.outp) v(xdut.outn)
tran 1n $finish 0 $largest

* ---------------------------------------------------------------------------
* Line delays
* ---------------------------------------------------------------------------
* Each crossing must fall inside its own high phase, or the run is void.
let period = $period
let high   = $high
let low    = $low
let plus  = vector(10)
let minus = vector(10)
let missing = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  let start = lead + $k * period
  let plus_delay$k  = -1
  let minus_delay$k = -1
  meas tran plus_delay$k trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outp) val=$&half td=$&start rise=1
  meas tran minus_delay$k trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outn) val=$&half td=$&start rise=1
  if (plus_delay$k <= 0) | (plus_delay$k > high) | (minus_delay$k <= 0) | (minus_delay$k > high)
    let missing = missing + 1
  end
  let plus[$k]  = plus_delay$k
  let minus[$k] = minus_delay$k
end
if missing > 0
  echo "Error: a line output did not cross VDD/2 inside the high phase in $&missing conversions"
  quit
end

* ---------------------------------------------------------------------------
* Gains and steps
* ---------------------------------------------------------------------------
* The step of a line at x is Td(x) - Td(x+1) over its own gain at x, taken
* as linear between x = 0 and 7, plus the other line's gain at x = 0. Both
* gains are positive, because VCDL+ slows and VCDL- speeds with a positive
* input.
let plus_gain0  = (plus[8] - plus[0]) / input
let plus_gain7  = (plus[9] - plus[7]) / input
let minus_gain0 = (minus[0] - minus[8]) / input
let minus_gain7 = (minus[7] - minus[9]) / input
let cleared = vector(7)
let plus_gain  = plus_gain0 + (plus_gain7 - plus_gain0) * cleared / 7
let minus_gain = minus_gain0 + (minus_gain7 - minus_gain0) * cleared / 7
let plus_steps  = (plus[0,6] - plus[1,7]) / (plus_gain + minus_gain0)
let minus_steps = (minus[0,6] - minus[1,7]) / (minus_gain + plus_gain0)

let gain_plus_x0_ns_mv  = plus_gain0 * 1e6
let gain_plus_x7_ns_mv  = plus_gain7 * 1e6
let gain_minus_x0_ns_mv = minus_gain0 * 1e6
let gain_minus_x7_ns_mv = minus_gain7 * 1e6
let gain_x0_ns_mv       = gain_plus_x0_ns_mv + gain_minus_x0_ns_mv
let gain_x7_ns_mv       = gain_plus_x7_ns_mv + gain_minus_x7_ns_mv
let step_plus_mv        = vecmax(plus_steps) * 1e3
let step_minus_mv       = vecmax(minus_steps) * 1e3
print gain_plus_x0_ns_mv gain_plus_x7_ns_mv gain_minus_x0_ns_mv gain_minus_x7_ns_mv
print gain_x0_ns_mv gain_x7_ns_mv step_plus_mv step_minus_mv

* step_mv is left out when a gain is not positive, so the row fails.
if (plus_gain0 > 0) & (plus_gain7 > 0) & (minus_gain0 > 0) & (minus_gain7 > 0)
  let step_mv = step_plus_mv
  if step_minus_mv > step_plus_mv
    let step_mv = step_minus_mv
  end
  print step_mv
else
  echo "a line gain is not positive, so no step is given"
end
.endc
.end
