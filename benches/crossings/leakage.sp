Static current of the OCTD comparator in reset and hold
* ---------------------------------------------------------------------------
* leakage.sp   Device currents in the reset and hold states
* ---------------------------------------------------------------------------
* ligand_timing.leakage writes header.spice (models, temperature, vdd and the
* block's netlist), saves.spice and probes.spice into the run folder. The two
* probe files are empty for the extracted block, whose devices are renumbered.
.include header.spice

.param period  = {1/52k}
.param lead    = 1u
.param edge    = 1n
.param nudge   = 1m
.param window  = 6u
.param largest = 20n

* Trapezoidal integration leaves the supply current ringing from point to
* point at a 20 ns step, which read as -16 uA in the reset state at fs.
* Gear integration damps it, and only settled values are read.
.option method=gear

.csparam half    = {vdd/2}
.csparam supply  = {vdd}
.csparam period  = {period}
.csparam lead    = {lead}
.csparam window  = {window}
.csparam largest = {largest}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
* One conversion from a settled reset, then the hold half and the next reset
* half of the period. The inputs sit at VDD/2 except for a 1 mV nudge around
* the conversion. Without it the schematic's two lines tie exactly and the
* arbiter is left metastable, drawing crowbar current in the hold state.
vdd   vdd  0 {vdd}
vss   vss  0 0
vclk  clk  0 pulse(0 {vdd} {lead} {edge} {edge} {period/2 - edge} {period})
vinp  inp  0 pwl(0 {vdd/2} {lead - 0.5u} {vdd/2} {lead - 0.4u} {vdd/2 + nudge/2}
+                {lead + window} {vdd/2 + nudge/2} {lead + window + 0.1u} {vdd/2})
vinn  inn  0 pwl(0 {vdd/2} {lead - 0.5u} {vdd/2} {lead - 0.4u} {vdd/2 - nudge/2}
+                {lead + window} {vdd/2 - nudge/2} {lead + window + 0.1u} {vdd/2})
vap   ap   0 {vdd}
van   an   0 {vdd}

xdut vdd vss clk inp inn ap ap ap ap ap ap ap an an an an an an an out outb octd_comparator

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------
* Each state is read 0.2 us before the clock edge that ends it, and again
* 2 us earlier to show that it has settled.
let hold_time   = lead + period/2 - 0.2u
let hold_early  = hold_time - 2u
let reset_time  = lead + period - 0.2u
let reset_early = reset_time - 2u
let finish      = lead + period
let nudge_end   = lead + window

save v(clk) v(xdut.outp) v(xdut.outn) v(out) v(outb) vdd#branch vap#branch van#branch
.include saves.spice
tran 1n $&finish 0 $&largest

* ---------------------------------------------------------------------------
* Conversion
* ---------------------------------------------------------------------------
meas tran plus_cross  when v(xdut.outp)=$&half rise=1
meas tran minus_cross when v(xdut.outn)=$&half rise=1
meas tran out_hold    find v(out)  at=$&hold_time
meas tran outb_hold   find v(outb) at=$&hold_time
echo "leakage cross $&plus_cross $&minus_cross $&nudge_end"
echo "leakage detector $&out_hold $&outb_hold"

* ---------------------------------------------------------------------------
* Supply current
* ---------------------------------------------------------------------------
* The word sources sit at vdd as well, so the block's static power is vdd
* times the sum. A source's current is counted into its positive node.
let drawn = -(i(vdd) + i(vap) + i(van))
meas tran hold_first  find drawn at=$&hold_early
meas tran hold_last   find drawn at=$&hold_time
meas tran reset_first find drawn at=$&reset_early
meas tran reset_last  find drawn at=$&reset_time
echo "leakage supply hold $&hold_first $&hold_last"
echo "leakage supply reset $&reset_first $&reset_last"

* ---------------------------------------------------------------------------
* Device currents and node voltages
* ---------------------------------------------------------------------------
.include probes.spice
echo "leakage end"
quit
.endc
.end
