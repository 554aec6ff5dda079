Input-referred noise of the OCTD comparator from an S-curve
* ---------------------------------------------------------------------------
* noise.sp   Decisions at fixed inputs about the trip point, with noise
* ---------------------------------------------------------------------------
* benches/noise_post.py fits the lines tagged "noise level" with a
* cumulative Gaussian and prints noise_mv.

.option klu

.param lead    = 50n
.param onset   = 10n
.param edge    = 1n
.param window  = 5u
.param span    = 1m
.param probes  = 12
.param levels  = 7
.param count   = 24
.param refine  = 1

.csparam half    = {vdd/2}
.csparam top     = {0.9*vdd}
.csparam apart   = {0.8*vdd}
.csparam supply  = {vdd}
.csparam lead    = {lead}
.csparam onset   = {onset}
.csparam edge    = {edge}
.csparam window  = {window}
.csparam span    = {span}
.csparam probes  = {probes}
.csparam levels  = {levels}
.csparam count   = {count}
.csparam refine  = {refine}

* ---------------------------------------------------------------------------
* Noise sources
* ---------------------------------------------------------------------------
* Every starving gate of a line sits on inp or inn, and the stages of a
* line conduct one after another, so one source in series with each input
* stands for the gate noise of every starving device on it (doc/comparator.rst,
* section 10). Each source is a white part, Gaussian samples held for
* sample seconds, and a flicker part, a Gaussian value held for a whole
* conversion. trrandom draws the same samples for the same seed, where
* trnoise does not, so the figure repeats from run to run. The amplitudes
* are 0 during the search for the trip point and are set by alterparam
* once the line is known.
.param sample      = 10u
.param period      = 10u
.param white_sigma = 0
.param slow_sigma  = 0
vwhitep  whitep  0      dc 0 trrandom(2 {sample} 0 {white_sigma} 0)
vslowp   slowp   whitep dc 0 trrandom(2 {period} 0 {slow_sigma} 0)
vwhiten  whiten  0      dc 0 trrandom(2 {sample} 0 {white_sigma} 0)
vslown   slown   whiten dc 0 trrandom(2 {period} 0 {slow_sigma} 0)
enoisep  inp  inp0 slowp 0 1
enoisen  inn0 inn  slown 0 1

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* vinp and vinn each carry half the input about the common mode. The words
* stay at all ones, where calibration leaves the block without mismatch,
* whose pair has no systematic offset (doc/systematic_offset.csv).
vdd   vdd     0 {vdd}
vss   vss     0 0
vmid  mid     0 {vdd/2}
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {window} {2*window})
vinp  inp0    mid dc 0
vinn  mid     inn0 dc 0
vword word    0 {vdd}
btemp celsius 0 v=temper

xdut vdd vss clk inp inn word word word word word word word word word word word word word word out outb
+ octd_comparator

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* The corner is told by its temperature (tt 37 C, ss 0 C, ff 70 C). Each
* input carries white gate noise of density white (V^2/Hz, one-sided) and
* flicker noise of density flicker / f, the densities of both halves of a
* stage from .noise weighted by their share of the decision (python3 -m
* ligand_timing.model.noise --sources), and the largest time step is the
* line pair runner's.
op
let degrees = v(celsius)
set celsius = "$&degrees"
setplot const
let degrees = $celsius
let white   = 4.267e-16
let flicker = 6.848e-12
let largest = 1n / refine
if degrees < 18.5
  let white   = 1.209e-15
  let flicker = 9.980e-12
  let largest = 4n / refine
end
if degrees > 53.5
  let white   = 3.645e-16
  let flicker = 9.148e-12
  let largest = 0.5n / refine
end

* ---------------------------------------------------------------------------
* Single conversions
* ---------------------------------------------------------------------------
* Conversion 0 at 0 mV gives the line. Conversions 1 to probes halve a
* bracket of the detector's trip point without noise, from span either
* side of 0 mV. Each starts from an operating point and runs for three
* lines after the clock edge, where out and outb must be apart.
let level = 0
let above = span
let below = -span
let limit = onset + window
let slower = 0
let decision = 0
let plus_delay = -1
let minus_delay = -1
let trip = 0
let sample = 0
let step = 0
let high = 0
let low = 0
let period = 0
let lowest = 0
let highest = 0
let white_sigma = 0
let slow_sigma = 0
let expected = 0
let width = 0
let finish = 0
let input = 0
let split = 0
let highs = 0
let read = 0
let relative = 0
let high_side = 0
let low_side = 0
let last = 0
let c = 0
let j = 0
let difference = 0
let sum_x = 0
let sum_y = 0
let sum_xy = 0
let sum_xx = 0
let gain = 0
let spread_sum = 0
let spread_count = 0
let level_sum = 0
let level_squares = 0
let jitter = 0
let start = 0
save v(clk) v(xdut.outp) v(xdut.outn) v(out) v(outb)
let k = 0
while k le probes
  let split = level / 2
  alter vinp dc = $&split
  alter vinn dc = $&split
  alter @vclk[pulse] = [ 0 $&supply $&onset $&edge $&edge $&window $&window ]
  if k = 0
    stop when v(xdut.outp) > $&top when v(xdut.outn) > $&top
  end
  tran 1n $&limit 0 $&largest
  delete all
  let plus_delay  = -1
  let minus_delay = -1
  meas tran plus_delay trig v(clk) val=$&half rise=1 targ v(xdut.outp) val=$&half rise=1
  meas tran minus_delay trig v(clk) val=$&half rise=1 targ v(xdut.outn) val=$&half rise=1
  if (plus_delay <= 0) | (minus_delay <= 0)
    echo "Error: a line output did not cross VDD/2 in conversion $&k"
    quit
  end
  if k = 0
    let slower = max(plus_delay, minus_delay)
    let limit = onset + 3 * slower
  else
    let last = length(time) - 1
    let decision = v(out)[last] gt v(outb)[last]
    if abs(v(out)[last] - v(outb)[last]) < apart
      echo "Error: probe $&k did not resolve in three lines"
      quit
    end
    if decision
      let above = level
    else
      let below = level
    end
    let difference = plus_delay - minus_delay
    let sum_x = sum_x + level
    let sum_y = sum_y + difference
    let sum_xy = sum_xy + level * difference
    let sum_xx = sum_xx + level * level
  end
  destroy all
  let level = (above + below) / 2
  let k = k + 1
end
if (above = span) | (below = -span)
  echo "Error: the trip point lies outside +/- $&span V"
  quit
end
let trip = (above + below) / 2
let gain = (probes * sum_xy - sum_x * sum_y) / (probes * sum_xx - sum_x * sum_x)
if gain <= 0
  echo "Error: the gain from the probes is $&gain s/V"
  quit
end
echo "noise trip = $&trip"

* ---------------------------------------------------------------------------
* Noise
* ---------------------------------------------------------------------------
* The white samples are held for a 40th of the line, about one half-stage.
* The decision integrates the noise over the whole line, which spans 40
* samples, so the held samples stand for white noise there with a tenth of
* the time points that samples a tenth of a half-stage long would force.
* The flicker value is held for one conversion and carries flicker / f
* from the rate of one 10-bit SAR sample (11 conversions at 52 kHz) up to
* 1 / (2 line), above which a line averages it out. The expected sigma spaces the levels. Both inputs carry white noise
* that the decision averages over about one line, white / line in all, and
* a flicker value each.
let sample = slower / 40
let step = min(largest, sample)
let high   = 2 * slower
let low    = max(slower / 2, 100n)
let period = high + low
let lowest = 52k / 11
let highest = 1 / (2 * slower)
let white_sigma = sqrt(white / (2 * sample))
let slow_sigma  = sqrt(flicker * ln(highest / lowest))
let expected = sqrt(white / slower + 2 * slow_sigma^2)
echo "noise bench at $celsius C: line $&slower s, sample $&sample s, white sigma $&white_sigma V, flicker sigma $&slow_sigma V, expected $&expected V"
alterparam sample = $&sample
alterparam period = $&period
alterparam white_sigma = $&white_sigma
alterparam slow_sigma = $&slow_sigma
reset
let width = high - edge
alter @vclk[pulse] = [ 0 $&supply $&onset $&edge $&edge $&width $&period ]
let finish = onset + count * period

* ---------------------------------------------------------------------------
* S-curve
* ---------------------------------------------------------------------------
* Level j sits (j - (levels + 1) / 2) * 0.8 expected sigmas from the trip
* point, and its count conversions run in one transient. A decision is read
* just before each falling clock edge.
let j = 1
while j le levels
  let input = trip + (j - (levels + 1) / 2) * 0.8 * expected
  let split = input / 2
  alter vinp dc = $&split
  alter vinn dc = $&split
  save v(clk) v(xdut.outp) v(xdut.outn) v(out) v(outb)
  tran 1n $&finish 0 $&step
  let highs = 0
  let level_sum = 0
  let level_squares = 0
  let c = 0
  while c < count
    let start = onset + c * period
    let plus_delay  = -1
    let minus_delay = -1
    meas tran plus_delay trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outp) val=$&half td=$&start rise=1
    meas tran minus_delay trig v(clk) val=$&half td=$&start rise=1 targ v(xdut.outn) val=$&half td=$&start rise=1
    if (plus_delay <= 0) | (minus_delay <= 0) | (plus_delay > high) | (minus_delay > high)
      echo "Error: a line output did not cross VDD/2 in conversion $&c of level $&j"
      quit
    end
    let difference = plus_delay - minus_delay
    let level_sum = level_sum + difference
    let level_squares = level_squares + difference * difference
    let read = start + high - 2 * edge
    meas tran high_side find v(out) at=$&read
    meas tran low_side find v(outb) at=$&read
    if abs(high_side - low_side) < apart
      echo "Error: conversion $&c of level $&j did not resolve"
      quit
    end
    let highs = highs + (high_side gt low_side)
    let c = c + 1
  end
  let spread_sum = spread_sum + level_squares - level_sum * level_sum / count
  let spread_count = spread_count + count - 1
  let relative = input - trip
  echo "noise level $&j: input = $&relative V, highs = $&highs, conversions = $&count"
  destroy all
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Second method
* ---------------------------------------------------------------------------
* The spread of the line-output delay difference about each level's mean,
* pooled over the levels and referred to the input through the gain that
* the probes give without noise. It leaves out the phase detector.
let jitter = sqrt(spread_sum / spread_count) / gain
let noise_jitter_mv = jitter * 1e3
let noise_gain_ns_mv = gain * 1e6
print noise_jitter_mv noise_gain_ns_mv
.endc
.end
