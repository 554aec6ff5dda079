Single-device on and off currents of the lvt fets
* ---------------------------------------------------------------------------
* device_op.sp   On and off current of one 2 x 1 um fet
* ---------------------------------------------------------------------------
* header.spice is written for each corner by ligand_timing.leakage and holds
* the model section, the temperature and vdd.
.include header.spice

.param on = 0.5
.csparam on     = {on}
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Devices
* ---------------------------------------------------------------------------
* nfet with its drain at vdd
vnd  nd 0 {vdd}
vng  ng 0 0
xn   nd ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1

* pfet with source and well at vdd, drain at ground
vps  ps 0 {vdd}
vpg  pg 0 {vdd}
xp   0 pg ps ps sky130_fd_pr__pfet_01v8_lvt w=2 l=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Off, gates at their sources
* ---------------------------------------------------------------------------
op
let nfet_off = -i(vnd)
let pfet_off = -i(vps)
echo "device nfet off $&nfet_off"
echo "device pfet off $&pfet_off"
destroy all

* ---------------------------------------------------------------------------
* On, |VGS| = on
* ---------------------------------------------------------------------------
* gm and vth are read for the square-law check of the on current.
let pfet_gate = supply - on
alter vng dc=$&on
alter vpg dc=$&pfet_gate
op
let nfet_on  = -i(vnd)
let pfet_on  = -i(vps)
let nfet_gm  = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let pfet_gm  = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let nfet_vth = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let pfet_vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "device nfet on $&nfet_on $&nfet_gm $&nfet_vth"
echo "device pfet on $&pfet_on $&pfet_gm $&pfet_vth"
echo "device end"
quit
.endc
.end
