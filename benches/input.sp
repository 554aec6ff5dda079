Input capacitance and kickback of the OCTD comparator at 52 kHz
* ---------------------------------------------------------------------------
* input.sp   Input capacitance and kickback at 52 kHz
* ---------------------------------------------------------------------------

.param period = {1/52k}
.param lead   = 1u
.param edge   = 1n
.param ramp   = 5n
.param input  = 2m
.param nudge  = 1m
.param window = 1u
.param refine = 1

* Trapezoidal integration leaves the source currents ringing by tens of uA
* after every clock edge at these steps, so Gear is used.
.option method=gear

.csparam half   = {vdd/2}
.csparam period = {period}
.csparam lead   = {lead}
.csparam ramp   = {ramp}
.csparam nudge  = {nudge}
.csparam window = {window}
.csparam refine = {refine}

* ---------------------------------------------------------------------------
* Step times
* ---------------------------------------------------------------------------
* Each input is stepped up by the nudge in the high phase of the third
* conversion, after both lines have crossed, and back down in the low phase
* that follows. The steps of inp and inn are apart, so each charge is its
* own input's alone.
.param third      = {lead + 2*period}
.param hold_inp   = {third + 0.25*period}
.param hold_inn   = {third + 0.375*period}
.param reset_inp  = {third + 0.625*period}
.param reset_inn  = {third + 0.8125*period}
.csparam hold_inp  = {hold_inp}
.csparam hold_inn  = {hold_inn}
.csparam reset_inp = {reset_inp}
.csparam reset_inn = {reset_inn}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* The input is held at +2 mV, so every conversion gives the same decision.
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk     0 pulse(0 {vdd} {lead} {edge} {edge} {period/2 - edge} {period})
vinp  inp     0 pwl(0 {vdd/2 + input/2}
+                   {hold_inp} {vdd/2 + input/2} {hold_inp + ramp} {vdd/2 + input/2 + nudge}
+                   {reset_inp} {vdd/2 + input/2 + nudge} {reset_inp + ramp} {vdd/2 + input/2})
vinn  inn     0 pwl(0 {vdd/2 - input/2}
+                   {hold_inn} {vdd/2 - input/2} {hold_inn + ramp} {vdd/2 - input/2 + nudge}
+                   {reset_inn} {vdd/2 - input/2 + nudge} {reset_inn + ramp} {vdd/2 - input/2})
vap   ap      0 {vdd}
van   an      0 {vdd}
btemp celsius 0 v=temper

* ---------------------------------------------------------------------------
* Charge meters
* ---------------------------------------------------------------------------
* Each source current is copied into its own 1 pF capacitor, so 1 mV on
* qinp or qinn is 1 fC into that source. The capacitor is integrated with
* the same coefficients as the device charges, so a difference between two
* quiet instants is the charge that moved, whatever the steps between them.
* The 1e15 ohm gives the meter a DC path and loses 6e-8 of its charge over
* the run.
finp  0       qinp  vinp 1
cinp  qinp    0     1p
rinp  qinp    0     1e15
finn  0       qinn  vinn 1
cinn  qinn    0     1p
rinn  qinn    0     1e15

xdut vdd vss clk inp inn ap ap ap ap ap ap ap an an an an an an an out outb octd_comparator

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Corner and time step
* ---------------------------------------------------------------------------
* The corner is told by its temperature (tt 37 C, ss 0 C, ff 70 C). The
* largest steps are the power bench's, 40 ns at tt and ss and 20 ns at ff.
* The source breakpoints force fine steps at each nudge, and refine = 10
* gives the run at a tenth of the step.
op
let celsius = v(celsius)
let largest = 40n / refine
if celsius > 53.5
  let largest = 20n / refine
end
let finish = reset_inn + ramp + window + 100n
echo "input bench at $&celsius C, largest step $&largest s"

save v(clk) v(xdut.outp) v(xdut.outn) v(qinp) v(qinn)
tran 1n $&finish 0 $&largest

* ---------------------------------------------------------------------------
* Conversions
* ---------------------------------------------------------------------------
* The first conversion sets the hold latch, the second is the one whose
* kickback is read, and the third carries the hold steps. A line that did
* not cross in each of them voids the run.
let second = lead + period
let third  = lead + 2 * period
let plus_last  = -1
let minus_last = -1
meas tran plus_last when v(xdut.outp)=$&half rise=3
meas tran minus_last when v(xdut.outn)=$&half rise=3
if (plus_last < third) | (minus_last < third) | (plus_last > hold_inp) | (minus_last > hold_inp)
  echo "Error: a line output did not cross VDD/2 before the hold steps in each of three conversions"
end

* ---------------------------------------------------------------------------
* Kickback
* ---------------------------------------------------------------------------
* A source's current is counted into its positive node, so the meter reads
* the charge that the block pushes back into the source. The high phase
* ends where the falling clock edge starts.
let falling = second + period / 2
let next    = second + period
meas tran qinp_start find v(qinp) at=$&second
meas tran qinn_start find v(qinn) at=$&second
meas tran qinp_falling find v(qinp) at=$&falling
meas tran qinn_falling find v(qinn) at=$&falling
meas tran qinp_next find v(qinp) at=$&next
meas tran qinn_next find v(qinn) at=$&next
let kickback_inp_fc        = (qinp_falling - qinp_start) * 1e3
let kickback_inn_fc        = (qinn_falling - qinn_start) * 1e3
let kickback_inp_period_fc = (qinp_next - qinp_start) * 1e3
let kickback_inn_period_fc = (qinn_next - qinn_start) * 1e3
print kickback_inp_fc kickback_inn_fc kickback_inp_period_fc kickback_inn_period_fc

* ---------------------------------------------------------------------------
* Input capacitance
* ---------------------------------------------------------------------------
* The charge of a nudge is read over a window from the start of its ramp,
* less the charge over an equal window just before it, which cancels any
* steady current into the input. The reset nudge steps down.
let before = hold_inp - window
let after  = hold_inp + window
meas tran hold_inp_before find v(qinp) at=$&before
meas tran hold_inp_at find v(qinp) at=$&hold_inp
meas tran hold_inp_after find v(qinp) at=$&after

let before = hold_inn - window
let after  = hold_inn + window
meas tran hold_inn_before find v(qinn) at=$&before
meas tran hold_inn_at find v(qinn) at=$&hold_inn
meas tran hold_inn_after find v(qinn) at=$&after

let before = reset_inp - window
let after  = reset_inp + window
meas tran reset_inp_before find v(qinp) at=$&before
meas tran reset_inp_at find v(qinp) at=$&reset_inp
meas tran reset_inp_after find v(qinp) at=$&after

let before = reset_inn - window
let after  = reset_inn + window
meas tran reset_inn_before find v(qinn) at=$&before
meas tran reset_inn_at find v(qinn) at=$&reset_inn
meas tran reset_inn_after find v(qinn) at=$&after

let cin_inp_hold_ff  = -(hold_inp_after - 2 * hold_inp_at + hold_inp_before) / nudge * 1e3
let cin_inn_hold_ff  = -(hold_inn_after - 2 * hold_inn_at + hold_inn_before) / nudge * 1e3
let cin_inp_reset_ff = (reset_inp_after - 2 * reset_inp_at + reset_inp_before) / nudge * 1e3
let cin_inn_reset_ff = (reset_inn_after - 2 * reset_inn_at + reset_inn_before) / nudge * 1e3
print cin_inp_reset_ff cin_inn_reset_ff cin_inp_hold_ff cin_inn_hold_ff
.endc
.end
