Offset trim of the OCTD comparator, one mismatch sample
* ---------------------------------------------------------------------------
* trim.sp   Calibration, steps, ranges and residual of one sample
* ---------------------------------------------------------------------------
* benches/trim_post.py turns the lines tagged "trim" into the figures.

* KLU takes about a fifth off the run time of the extracted block. Against
* the default solver it moved no line delay by more than 0.04 ns (at ss).
.option klu

.param lead   = 50n
.param onset  = 10n
.param edge   = 1n
.param ramp   = 5n
.param window = 5u
.param margin = 10n
.param input  = 1m
.param span   = 2m
.param zoom   = 125u
.param offset = 0
.param rate   = 0
.param refine = 1

.csparam half   = {vdd/2}
.csparam top    = {0.9*vdd}
.csparam apart  = {0.8*vdd}
.csparam supply = {vdd}
.csparam lead   = {lead}
.csparam onset  = {onset}
.csparam edge   = {edge}
.csparam ramp   = {ramp}
.csparam window = {window}
.csparam margin = {margin}
.csparam input  = {input}
.csparam span   = {span}
.csparam zoom   = {zoom}
.csparam offset = {offset}
.csparam rate   = {rate}
.csparam refine = {refine}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* Everything but the supplies and the common mode is set again by alter
* before each transient. vinp and vinn each carry half the input about the
* common mode, so that a small input keeps its digits. offset is an input
* offset injected into every conversion, 0 in sign-off.
vdd   vdd     0 {vdd}
vss   vss     0 0
vmid  mid     0 {vdd/2}
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {window} {2*window})
vinp  inp     mid pwl(0 0 1 0)
vinn  mid     inn pwl(0 0 1 0)
vap0  ap0     0 pwl(0 {vdd} 1 {vdd})
vap1  ap1     0 pwl(0 {vdd} 1 {vdd})
vap2  ap2     0 pwl(0 {vdd} 1 {vdd})
vap3  ap3     0 pwl(0 {vdd} 1 {vdd})
vap4  ap4     0 pwl(0 {vdd} 1 {vdd})
vap5  ap5     0 pwl(0 {vdd} 1 {vdd})
vap6  ap6     0 pwl(0 {vdd} 1 {vdd})
van0  an0     0 pwl(0 {vdd} 1 {vdd})
van1  an1     0 pwl(0 {vdd} 1 {vdd})
van2  an2     0 pwl(0 {vdd} 1 {vdd})
van3  an3     0 pwl(0 {vdd} 1 {vdd})
van4  an4     0 pwl(0 {vdd} 1 {vdd})
van5  an5     0 pwl(0 {vdd} 1 {vdd})
van6  an6     0 pwl(0 {vdd} 1 {vdd})
btemp celsius 0 v=temper

xdut vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 out outb octd_comparator

.control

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
echo trim supply $&supply

* A fast line at 0 C spans too few of the temperature's steps (ff at 1.05 V,
* 91 ns against 4 ns), so one conversion at all ones first holds the step to
* a 120th of the slower line, as in the step bench. tt, ss and ff at 1.0 V
* keep the temperature's step.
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
let fine = (max(plus_first, minus_first) - lead - edge / 2) / (120 * refine)
if $largest > fine
  set largest = "$&fine"
end
echo "largest time step $largest s"

* Vectors made in the const plot outlive every transient.
setplot const
let plus_word  = 0
let minus_word = 0
let level      = 0
let first      = 0
let cleared    = 0
let added      = 4
let trial      = 0
let slower     = 0
let settle     = 25n
let limit      = onset + window
let undecided  = 1
let above      = 0
let below      = 0
let has_above  = 0
let has_below  = 0
let high       = 0
let low        = 0
let period     = 0
let count      = 0
let kept       = 0
let origin     = 0
let toward     = 0
let stage      = 0
let line_trip  = 0
let line_decision = 0
let aside      = 0
let reach      = 0
let next_word  = 0
let tried      = 0 * vector(8)
let tried_decision   = 0 * vector(8)
let tried_difference = 0 * vector(8)
save v(clk) v(xdut.outp) v(xdut.outn) v(out) v(outb)

* ---------------------------------------------------------------------------
* Single conversions
* ---------------------------------------------------------------------------
* Conversions 0 to 3 are the calibration search, 4 to 8 the search for the
* trip point at the calibrated words and 9 to 13 the same search at the next
* word of the slower line. Each starts from an operating point, halts once
* both line outputs are high, and then runs on in pieces of a sixteenth of
* the line (at least 25 ns) until out and outb are apart, four pieces at
* most. A near tie took 26 ns at tt and 65 ns at ss to resolve after the
* later line output reached 90 %. Conversion 0, at all ones and 0 mV, also
* gives the line that sizes the staircase clock.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  foreach i 0 1 2 3 4 5 6
    let bit = supply * ($i ge plus_word)
    alter vap$i dc = $&bit
    alter vap$i pwl = [ 0 $&bit 1 $&bit ]
    let bit = supply * ($i ge minus_word)
    alter van$i dc = $&bit
    alter van$i pwl = [ 0 $&bit 1 $&bit ]
  end
  let split = (level + offset) / 2
  alter vinp dc = $&split
  alter vinp pwl = [ 0 $&split 1 $&split ]
  alter vinn dc = $&split
  alter vinn pwl = [ 0 $&split 1 $&split ]
  alter @vclk[pulse] = [ 0 $&supply $&onset $&edge $&edge $&window $&window ]

  stop when v(xdut.outp) > $&top when v(xdut.outn) > $&top
  tran 1n $&limit 0 $largest
  delete all
  let plus_delay  = -1
  let minus_delay = -1
  meas tran plus_delay trig v(clk) val=$&half rise=1 targ v(xdut.outp) val=$&half rise=1
  meas tran minus_delay trig v(clk) val=$&half rise=1 targ v(xdut.outn) val=$&half rise=1
  if (plus_delay <= 0) | (minus_delay <= 0)
    echo Error: a line output did not cross VDD/2 in conversion $k
  else
    if $k = 0
      let slower = max(plus_delay, minus_delay)
      let settle = max(slower / 16, 25n)
      let limit = onset + 3 * slower
    end
    let undecided = 1
    repeat 4
      if undecided
        let hold = time[length(time) - 1] + settle
        stop when time > $&hold
        resume
        delete all
        let last = length(time) - 1
        let undecided = abs(v(out)[last] - v(outb)[last]) lt apart
      end
    end
  end

  let last = length(time) - 1
  let high_side = v(out)[last]
  let low_side = v(outb)[last]
  let decision = high_side gt low_side
  if abs(high_side - low_side) < apart
    echo Error: the decision of conversion $k did not resolve
  end
  let difference = plus_delay - minus_delay
  echo trim conversion $k $&plus_word $&minus_word $&level $&plus_delay $&minus_delay $&difference $&high_side $&low_side

* calibration: out high means VCDL+ is the slower line
  if $k = 0
    let first = decision
    let kept = difference
  end
  if ($k > 0) & ($k < 4)
    let tried[trial] = 1
    let tried_decision[trial] = decision
    let tried_difference[trial] = difference
    if decision = first
      let cleared = trial
      let kept = difference
    end
    let added = added / 2
  end
  if $k < 3
    let trial = cleared + added
    let plus_word = trial * first
    let minus_word = trial * (1 - first)
  end
  if $k = 3
    let plus_word = cleared * first
    let minus_word = cleared * (1 - first)
    echo trim calibrated $&plus_word $&minus_word
  end

* trip point: the calibrated words keep the decision of conversion 0 at
* 0 mV. Once a probe of the other decision is found, the next goes to the
* line-output trip point interpolated from both, kept a quarter zoom inside
* the bracket, because the detector can trip on the other side of 0 mV from
* the line outputs. The probes after it step away from there towards the
* detector trip point, by zoom and then four times as far, until the
* decision differs from the one at the line-output trip point. The rest
* halve the bracket.
  if $k = 3
    let origin = first
    let toward = 1 - 2 * first
    let has_above = first
    let has_below = 1 - first
    let level = span * toward
    let stage = 0
  end
  if $k > 3
    if decision
      let above = level
      let has_above = 1
    else
      let below = level
      let has_below = 1
    end
    if has_above & has_below
      if stage = 2
        if decision ne line_decision
          let stage = 3
        end
      end
      if stage = 2
        let reach = 4 * reach
        let level = line_trip + aside * reach
      end
      if stage = 1
        let line_decision = decision
        let aside = -toward
        if decision = origin
          let aside = toward
        end
        let reach = zoom
        let level = line_trip + aside * reach
        let stage = 2
      end
      if stage = 0
        let line_trip = (above + below) / 2
        if kept ne difference
          let line_trip = level * kept / (kept - difference)
        end
        let line_trip = min(max(line_trip, below + zoom / 4), above - zoom / 4)
        let level = line_trip
        let stage = 1
      end
      if stage = 3
        let level = (above + below) / 2
      end
      if (level <= below) | (level >= above)
        let level = (above + below) / 2
      end
    else
      let level = 2 * level
    end
  end

* next word: the slower line with one more bit cleared, or x = 6 where
* the calibration ended on x = 7. The second search runs like the first,
* from the calibration conversion at that word and 0 mV.
  if $k = 8
    let next_word = cleared + 1
    if cleared = 7
      let next_word = 6
    end
    if tried[next_word] = 0
      echo Error: no calibration conversion at the next word $&next_word
    end
    let origin = tried_decision[next_word]
    let kept = tried_difference[next_word]
    let toward = 1 - 2 * origin
    let level = span * toward
    let above = 0
    let below = 0
    let has_above = origin
    let has_below = 1 - origin
    let stage = 0
    let plus_word = next_word * first
    let minus_word = next_word * (1 - first)
  end
end

* ---------------------------------------------------------------------------
* Staircase
* ---------------------------------------------------------------------------
* Conversions 1 to 7 clear both words together to x = 1 to 7. Conversion 0
* at all ones and 0 mV is taken from the single conversion 0, which starts
* from the same operating point and the same clock edge. 8 to 11 put one
* line at x = 7 and the other at all ones, at 0 mV and at the gain input,
* and give both the ranges and the gains of both lines at x = 0 and 7.
* The clock is the step bench's: a high phase twice the slower line at all
* ones, a low phase of half the line and at least 100 ns. Words and inputs
* change in the middle of the low phase. A rate above 0 (--at rate=52k)
* clocks the staircase at that frequency with equal phases instead, for the
* one comparison with 52 kHz; sign-off leaves it at 0.
setplot const
compose stair_plus values 1 2 3 4 5 6 7 7 7 0 0
compose stair_minus values 1 2 3 4 5 6 7 0 0 7 7
let stair_level = 0 * stair_plus
let stair_level[8] = input
let stair_level[10] = input
let high = 2 * slower
let low = max(slower / 2, 100n)
let period = high + low
if rate > 0
  let period = 1 / rate
  let high = period / 2
  let low = period / 2
end
let pulse_width = high - edge
let finish = lead + 11 * period

foreach i 0 1 2 3 4 5 6
  let plus_points = vector(42)
  let minus_points = vector(42)
  let plus_points[0] = 0
  let plus_points[1] = supply * ($i ge stair_plus[0])
  let minus_points[0] = 0
  let minus_points[1] = supply * ($i ge stair_minus[0])
  let count = 1
  repeat 10
    let change = lead + count * period - low / 2
    let plus_points[4 * count - 2] = change
    let plus_points[4 * count - 1] = supply * ($i ge stair_plus[count - 1])
    let plus_points[4 * count] = change + ramp
    let plus_points[4 * count + 1] = supply * ($i ge stair_plus[count])
    let minus_points[4 * count - 2] = change
    let minus_points[4 * count - 1] = supply * ($i ge stair_minus[count - 1])
    let minus_points[4 * count] = change + ramp
    let minus_points[4 * count + 1] = supply * ($i ge stair_minus[count])
    let count = count + 1
  end
  let bit = plus_points[1]
  alter vap$i dc = $&bit
  alter vap$i pwl = [ $&plus_points ]
  let bit = minus_points[1]
  alter van$i dc = $&bit
  alter van$i pwl = [ $&minus_points ]
end

let split_points = vector(42)
let split_points[0] = 0
let split_points[1] = (stair_level[0] + offset) / 2
let count = 1
repeat 10
  let change = lead + count * period - low / 2
  let split_points[4 * count - 2] = change
  let split_points[4 * count - 1] = (stair_level[count - 1] + offset) / 2
  let split_points[4 * count] = change + ramp
  let split_points[4 * count + 1] = (stair_level[count] + offset) / 2
  let count = count + 1
end
let split = split_points[1]
alter vinp dc = $&split
alter vinp pwl = [ $&split_points ]
alter vinn dc = $&split
alter vinn pwl = [ $&split_points ]
alter @vclk[pulse] = [ 0 $&supply $&lead $&edge $&edge $&pulse_width $&period ]
echo trim staircase line $&slower s, high $&high s, low $&low s, largest step $largest s

tran 1n $&finish 0 $largest

* ---------------------------------------------------------------------------
* Staircase read-out
* ---------------------------------------------------------------------------
* Each crossing must fall inside its own high phase, or the run is void. The
* decision is read just before the falling edge and again just before the
* next rising edge.
let missing = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let start = lead + $k * period
  let settled = start + high - margin
  let held = start + period - margin
  let plus_delay  = -1
  let minus_delay = -1
  meas tran plus_delay trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outp) val=$&half td=$&start rise=1
  meas tran minus_delay trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outn) val=$&half td=$&start rise=1
  if (plus_delay <= 0) | (plus_delay > high) | (minus_delay <= 0) | (minus_delay > high)
    let missing = missing + 1
  end
  meas tran settled_high find v(out) at=$&settled
  meas tran settled_low find v(outb) at=$&settled
  meas tran held_high find v(out) at=$&held
  meas tran held_low find v(outb) at=$&held
  let plus_word = stair_plus[$k]
  let minus_word = stair_minus[$k]
  let level = stair_level[$k]
  let difference = plus_delay - minus_delay
  let number = $k + 1
  echo trim stair $&number $&plus_word $&minus_word $&level $&plus_delay $&minus_delay $&difference $&settled_high $&settled_low $&held_high $&held_low
end
if missing > 0
  echo Error: a line output did not cross VDD/2 inside the high phase in $&missing conversions
end
echo trim end
.endc
.end
