Trip point bisection of the phase detector decision at fixed words
* ---------------------------------------------------------------------------
* trim_bisect.sp   Detector trip point by bisection, for the trim test
* ---------------------------------------------------------------------------
.option klu
.param lead = 50n
.param edge = 1n
.param window = 5u
.param plus_x = 7
.param minus_x = 0
.param low_end = 0
.param high_end = 20m
.param rounds = 12
.param offset = 0
.csparam half = {vdd/2}
.csparam top = {0.9*vdd}
.csparam apart = {0.8*vdd}
.csparam supply = {vdd}
.csparam middle = {vdd/2}
.csparam lead = {lead}
.csparam edge = {edge}
.csparam window = {window}
.csparam plus_x = {plus_x}
.csparam minus_x = {minus_x}
.csparam low_end = {low_end}
.csparam high_end = {high_end}
.csparam rounds = {rounds}
.csparam offset = {offset}
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {window} {2*window})
vinp  inp     0 {vdd/2}
vinn  inn     0 {vdd/2}
vap0  ap0     0 {vdd}
vap1  ap1     0 {vdd}
vap2  ap2     0 {vdd}
vap3  ap3     0 {vdd}
vap4  ap4     0 {vdd}
vap5  ap5     0 {vdd}
vap6  ap6     0 {vdd}
van0  an0     0 {vdd}
van1  an1     0 {vdd}
van2  an2     0 {vdd}
van3  an3     0 {vdd}
van4  an4     0 {vdd}
van5  an5     0 {vdd}
van6  an6     0 {vdd}
btemp celsius 0 v=temper
xdut vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 out outb octd_comparator
.control
op
let celsius = v(celsius)
let largest = 1n
if celsius < 18.5
  let largest = 4n
end
if celsius > 53.5
  let largest = 0.5n
end
set largest = "$&largest"
setplot const
let lo = low_end
let hi = high_end
let level = 0
foreach i 0 1 2 3 4 5 6
  let bit = supply * ($i ge plus_x)
  alter vap$i dc = $&bit
  let bit = supply * ($i ge minus_x)
  alter van$i dc = $&bit
end
save v(clk) v(xdut.outp) v(xdut.outn) v(out) v(outb)
let n = 0
repeat $&rounds
  let level = (lo + hi) / 2
  let upper = middle + (level + offset) / 2
  let lower = middle - (level + offset) / 2
  alter vinp dc = $&upper
  alter vinn dc = $&lower
  stop when v(xdut.outp) > $&top when v(xdut.outn) > $&top
  tran 1n 3u 0 $largest
  delete all
  meas tran pd trig v(clk) val=$&half rise=1 targ v(xdut.outp) val=$&half rise=1
  meas tran nd trig v(clk) val=$&half rise=1 targ v(xdut.outn) val=$&half rise=1
  let hold = time[length(time) - 1] + max(pd / 8, 50n)
  stop when time > $&hold
  resume
  delete all
  let last = length(time) - 1
  let h = v(out)[last]
  let l = v(outb)[last]
  let diff = pd - nd
  echo bisect $&level $&pd $&nd $&diff $&h $&l
  if abs(h - l) < apart
    echo bisect undecided at $&level
  end
  if h > l
    let hi = level
  else
    let lo = level
  end
end
let trip = (lo + hi) / 2
echo bisect trip $&trip $&lo $&hi
.endc
.end
