Varactor C-V with its bit at 1 and at 0, and the CSIp charging current
* ---------------------------------------------------------------------------
* varactor_cv.sp   Trimmable varactor C-V and CSIp current
* ---------------------------------------------------------------------------
* header.spice is written for each corner by ligand_timing.mechanism. It
* holds the models, .temp, vdd, trip, gate and the schematic views of
* varactor_bank and starved_inverter_p.
.param lead = 10n
.param ramp = 2u
.include header.spice

.csparam supply  = {vdd}
.csparam lead    = {lead}
.csparam ramp    = {ramp}
.csparam trip    = {trip}
.csparam opening = {gate}

* ---------------------------------------------------------------------------
* Varactors
* ---------------------------------------------------------------------------
* V1 (bit a0 at vdd) and V2 (bit a1 at vss) of one bank see the same slow
* gate ramp from 0 to vdd. Every other gate and bit is held at vss.
vdd  vdd 0 {vdd}
vg1  g1  0 pwl(0 0 {lead} 0 {lead + ramp} {vdd})
vg2  g2  0 pwl(0 0 {lead} 0 {lead + ramp} {vdd})
vb0  a0  0 {vdd}
xbank vdd 0 g1 g2 0 0 0 0 0 0 a0 0 0 0 0 0 0 varactor_bank

* ---------------------------------------------------------------------------
* CSIp
* ---------------------------------------------------------------------------
* Starving gate at vdd/2. xp has its input at vss and its output held by
* vout, which the dc sweep moves from 0 to vdd. xq has its output at half the
* trip voltage and its input where the transient has it at that moment.
vbias bias  0 {vdd/2}
xp    vdd   0 0 out bias starved_inverter_p
vout  out   0 0
vgate gate  0 {gate}
xq    vdd   0 gate held bias starved_inverter_p
vheld held  0 {trip/2}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* C-V from the ramp
* ---------------------------------------------------------------------------
* A source's current is counted into its positive node, so the charge that
* flows into a gate is minus its integral.
let finish = lead + ramp
tran 1n $&finish 0 2n
let scale = -ramp / supply
let c_on  = i(vg1) * scale
let c_off = i(vg2) * scale
foreach level 0.1 0.3 0.5 0.7 0.9
  let at = lead + $level * ramp
  meas tran on find c_on at=$&at
  meas tran off find c_off at=$&at
  echo "varactor cv $level $&on $&off"
end

* Charge up to the trip voltage and up to vdd
let reach = lead + ramp * trip / supply
meas tran q_on_trip integ i(vg1) from=0 to=$&reach
meas tran q_off_trip integ i(vg2) from=0 to=$&reach
meas tran q_on_full integ i(vg1) from=0 to=$&finish
meas tran q_off_full integ i(vg2) from=0 to=$&finish
let q_on_trip = -q_on_trip
let q_off_trip = -q_off_trip
let q_on_full = -q_on_full
let q_off_full = -q_off_full
echo "varactor charge trip $&trip $&q_on_trip $&q_off_trip"
echo "varactor charge full $&supply $&q_on_full $&q_off_full"
destroy all

* ---------------------------------------------------------------------------
* CSIp current
* ---------------------------------------------------------------------------
dc vout 0 $&supply 0.01
let drawn = i(vout)
foreach share 0 0.25 0.5 0.75 1
  let level = trip * $share
  meas dc current find drawn at=$&level
  echo "varactor current $&level $&current"
end
let held = i(vheld)
meas dc partial find held at=0
echo "varactor partial $&opening $&partial"

echo "varactor end"
quit
.endc
.end
