Supply power of the OCTD comparator at 52 kHz
* ---------------------------------------------------------------------------
* power.sp   Supply power at 52 kHz
* ---------------------------------------------------------------------------

.param period = {1/52k}
.param lead   = 1u
.param edge   = 1n
.param ramp   = 5n
.param input  = 2m
.param refine = 1

* Plain trapezoidal integration leaves undamped ringing on the supply current
* at these steps, and the ss power read 17 % low at a 16 ns step. xmu = 0.49
* damps the ringing.
.option xmu=0.49

.csparam half   = {vdd/2}
.csparam supply = {vdd}
.csparam period = {period}
.csparam lead   = {lead}
.csparam ramp   = {ramp}
.csparam refine = {refine}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* Eight conversions, words all ones, with the input alternating between +2
* and -2 mV from one period to the next.
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {period/2 - edge} {period})
vinp  inp     0 pulse({vdd/2 + input/2} {vdd/2 - input/2} {lead + 0.75*period} {ramp} {ramp} {period - ramp} {2*period})
vinn  inn     0 pulse({vdd/2 - input/2} {vdd/2 + input/2} {lead + 0.75*period} {ramp} {ramp} {period - ramp} {2*period})
vap   ap      0 {vdd}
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
* largest step is 40 ns at tt and ss and 20 ns at ff. The power was within
* 1 % of a run at a tenth of the step at every corner, and refine = 10 gives
* that run.
op
let celsius = v(celsius)
let largest = 40n / refine
if celsius > 53.5
  let largest = 20n / refine
end
let finish = lead + 7.75 * period + 2 * ramp + 10n
echo "power bench at $&celsius C, largest step $&largest s"

save v(clk) v(xdut.outp) v(xdut.outn) vdd#branch vap#branch van#branch
tran 1n $&finish 0 $&largest
let start = lead + 3.75 * period + 2 * ramp
let stop  = start + 4 * period

* ---------------------------------------------------------------------------
* Conversions
* ---------------------------------------------------------------------------
* A line that stopped switching would read as low power, so every one of the
* eight conversions must cross on both lines or the run is void.
let plus_last  = -1
let minus_last = -1
meas tran plus_last when v(xdut.outp)=$&half rise=8
meas tran minus_last when v(xdut.outn)=$&half rise=8
if (plus_last < start) | (minus_last < start)
  echo "Error: a line output did not cross VDD/2 in each of the eight conversions"
end

* ---------------------------------------------------------------------------
* Energy and power
* ---------------------------------------------------------------------------
* The energy is drawn from the supply and both word sources over the last
* four periods, starting just after the input has changed. A source's
* current is counted into its positive node, so the power that the sources
* deliver is the negated sum.
let drawn = -supply * (i(vdd) + i(vap) + i(van))
meas tran energy integ drawn from=$&start to=$&stop
let power_nw = energy / (4 * period) * 1e9
print power_nw
.endc
.end
