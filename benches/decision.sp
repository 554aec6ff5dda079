Decision time and hold of the OCTD comparator at 52 kHz
* ---------------------------------------------------------------------------
* decision.sp   Decision time and hold at 52 kHz
* ---------------------------------------------------------------------------

.param period = {1/52k}
.param lead   = 1u
.param edge   = 1n
.param ramp   = 5n
.param input  = 2m
.param margin = 20n
.param refine = 1

.csparam half   = {vdd/2}
.csparam upper  = {0.9*vdd}
.csparam lower  = {0.1*vdd}
.csparam period = {period}
.csparam lead   = {lead}
.csparam margin = {margin}
.csparam refine = {refine}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* The input alternates between +2 and -2 mV from one period to the next,
* starting at +2 mV. The hold latch powers up metastable, so the first
* conversion only sets it and each timed one follows a conversion of the
* other sign. VCDL+ has every bit cleared in the fourth conversion, where the
* winning line also resets first and the arbiter passes the opposite decision
* after the falling edge.
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {period/2 - edge} {period})
vinp  inp     0 pulse({vdd/2 + input/2} {vdd/2 - input/2} {lead + 0.75*period} {ramp} {ramp} {period - ramp} {2*period})
vinn  inn     0 pulse({vdd/2 - input/2} {vdd/2 + input/2} {lead + 0.75*period} {ramp} {ramp} {period - ramp} {2*period})
vap   ap      0 pwl(0 {vdd} {lead + 2.75*period} {vdd} {lead + 2.75*period + ramp} 0)
van   an      0 {vdd}
btemp celsius 0 v=temper

xdut vdd vss clk inp inn ap ap ap ap ap ap ap an an an an an an an out outb octd_comparator

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Corner and time step
* ---------------------------------------------------------------------------
* The corner is told by its temperature (tt 37 C, ss 0 C, ff 70 C). The
* lines are quiet for all but about 1 us of each 19.2 us period, so the
* largest step is 40 ns at tt, 10 ns at ss and 20 ns at ff. The decision
* time was within 1.5 % of a run at a tenth of the step at every corner, and
* refine = 10 gives that run.
op
let celsius = v(celsius)
let largest = 40n / refine
if celsius < 18.5
  let largest = 10n / refine
end
if celsius > 53.5
  let largest = 20n / refine
end
let finish = lead + 4 * period
echo "decision bench at $&celsius C, largest step $&largest s"

save v(clk) v(out) v(outb) v(xdut.outp) v(xdut.outn)
tran 1n $&finish 0 $&largest

* ---------------------------------------------------------------------------
* Conversions 1 to 3
* ---------------------------------------------------------------------------
* Each decision is read after both line outputs crossed, just before the
* falling edge, and again just before the next rising edge.
set rising  = ( outb out outb )
set falling = ( out outb out )
let missing = 0
foreach k 1 2 3
  let start   = lead + $k * period
  let settled = start + period / 2 - margin
  let held    = start + period - margin

  let plus_cross$k  = -1
  let minus_cross$k = -1
  let switch$k      = -1
  meas tran plus_cross$k when v(xdut.outp)=$&half rise=1 from=$&start to=$&settled
  meas tran minus_cross$k when v(xdut.outn)=$&half rise=1 from=$&start to=$&settled
  meas tran switch$k trig v(clk) val=$&half td=$&start rise=1 targ v($rising[$k]) val=$&half td=$&start rise=1
  if (plus_cross$k < 0) | (minus_cross$k < 0)
    let missing = missing + 1
  end

  meas tran settled_high$k find v($rising[$k]) at=$&settled
  meas tran settled_low$k find v($falling[$k]) at=$&settled
  meas tran held_high$k find v($rising[$k]) at=$&held
  meas tran held_low$k find v($falling[$k]) at=$&held
  let right$k = 1
  if (switch$k < 0) | (switch$k > settled - start) | (settled_high$k < upper) | (settled_low$k > lower)
    echo "conversion $k: wrong decision, $rising[$k] did not rise in the high phase"
    let right$k = 0
  end
  if right$k & ((held_high$k < upper) | (held_low$k > lower))
    echo "conversion $k: decision changed before the next rising clock edge"
    let right$k = 0
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* signoff voids a run on any line that starts with Error, which is wanted
* for a missing line crossing. A wrong or changed decision leaves its figure
* and decision_us out instead, so the row fails.
if missing > 0
  echo "Error: a line output did not cross VDD/2 in $&missing conversions"
end
if right1
  let decision_minus_us = switch1 * 1e6
  print decision_minus_us
end
if right2
  let decision_plus_us = switch2 * 1e6
  print decision_plus_us
end
if right3
  let decision_c1_us = switch3 * 1e6
  print decision_c1_us
end
if (missing = 0) & right1 & right2 & right3
  let decision_us = decision_minus_us
  if decision_plus_us > decision_minus_us
    let decision_us = decision_plus_us
  end
  print decision_us
end
.endc
.end
