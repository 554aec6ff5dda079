Starving fets of a line stage at the input common mode
* ---------------------------------------------------------------------------
* starving_op.sp   gm/Id of both starving fets at VDD/2
* ---------------------------------------------------------------------------
* ligand_timing.leakage writes header.spice (models, temperature and vdd) and
* sizes.spice (the starving sizes of sizing.json) into the run folder.
.include header.spice
.include sizes.spice

.param nudge = 5m
.csparam half   = {vdd/2}
.csparam nudge  = {nudge}

* ---------------------------------------------------------------------------
* Devices
* ---------------------------------------------------------------------------
* nfet with source and body at ground, gate and drain at vdd/2
vnd  nd 0 {vdd/2}
vng  ng 0 {vdd/2}
xn   nd ng 0 0 sky130_fd_pr__nfet_01v8_lvt w={starve_nw} l={starve_nl}

* pfet with source and body at vdd, gate and drain at vdd/2
vps  ps 0 {vdd}
vpg  pg 0 {vdd/2}
vpd  pd 0 {vdd/2}
xp   pd pg ps ps sky130_fd_pr__pfet_01v8_lvt w={starve_pw} l={starve_pl}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point at vdd/2
* ---------------------------------------------------------------------------
op
let nfet_id  = -i(vnd)
let pfet_id  = -i(vps)
let nfet_gm  = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let pfet_gm  = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let nfet_vth = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let pfet_vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "starving nfet op $&nfet_id $&nfet_gm $&nfet_vth"
echo "starving pfet op $&pfet_id $&pfet_gm $&pfet_vth"
destroy all

* ---------------------------------------------------------------------------
* Gates moved by the nudge
* ---------------------------------------------------------------------------
* The nfet gate goes up and the pfet gate down, both raising |VGS|.
let above = half + nudge
let below = half - nudge
alter vng dc=$&above
alter vpg dc=$&below
op
let nfet_up = -i(vnd)
let pfet_up = -i(vps)
echo "starving nfet up $&nfet_up"
echo "starving pfet up $&pfet_up"
destroy all

alter vng dc=$&below
alter vpg dc=$&above
op
let nfet_down = -i(vnd)
let pfet_down = -i(vps)
echo "starving nfet down $&nfet_down"
echo "starving pfet down $&pfet_down"
echo "starving nudge $&nudge"
echo "starving end"
quit
.endc
.end
