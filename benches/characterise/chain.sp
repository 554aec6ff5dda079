Stage delays and load charges in short chains
* ---------------------------------------------------------------------------
* chain.sp   Stage delays, loads and gain of one stage
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script. It
* loads the models, sets .temp and the vdd parameter, and holds the cells and
* the varactor subcircuit.
.include header.spice

.param dv   = 5m
.param vm   = {vdd/2}
.csparam half  = {vdd/2}
.csparam dv    = {dv}
.csparam limit = 20u

* ---------------------------------------------------------------------------
* Stage
* ---------------------------------------------------------------------------
* The zero-volt source carries the varactor's own charge.
.subckt stage vdd vss in mid out vcn vcp a
xn  vdd vss in mid vcn starved_inverter_n
xp  vdd vss mid out vcp starved_inverter_p
vq  out gate 0
xv  gate a vdd varactor
.ends stage

* ---------------------------------------------------------------------------
* Supplies, bias and clock
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcn   vcn  0 {vm}
vcp   vcp  0 {vm}
vcnp  vcnp 0 {vm - dv/2}
vcpp  vcpp 0 {vm + dv/2}
vcnm  vcnm 0 {vm + dv/2}
vcpm  vcpm 0 {vm - dv/2}
vclk  clk  0 pulse(0 {vdd} 1n 10p 10p 1 2)
vclkb clkb 0 pulse({vdd} 0 1n 10p 10p 1 2)

* ---------------------------------------------------------------------------
* Chains
* ---------------------------------------------------------------------------
* bit 1 everywhere, the stage under test is the second
xa1 vdd 0 clk ma1 sa1 vcn vcp vdd stage
xa2 vdd 0 sa1 ma2 sa2 vcn vcp vdd stage
xa3 vdd 0 sa2 ma3 sa3 vcn vcp vdd stage
xa4 vdd 0 sa3 ma4 sa4 vcn vcp vdd stage

* bit 0 on the second stage
xc1 vdd 0 clk mc1 sc1 vcn vcp vdd stage
xc2 vdd 0 sc1 mc2 sc2 vcn vcp 0   stage
xc3 vdd 0 sc2 mc3 sc3 vcn vcp vdd stage
xc4 vdd 0 sc3 mc4 sc4 vcn vcp vdd stage

* positive and negative differential input, as in VCDL+
xp1 vdd 0 clk mp1 sp1 vcnp vcpp vdd stage
xp2 vdd 0 sp1 mp2 sp2 vcnp vcpp vdd stage
xp3 vdd 0 sp2 mp3 sp3 vcnp vcpp vdd stage
xp4 vdd 0 sp3 mp4 sp4 vcnp vcpp vdd stage
xm1 vdd 0 clk mm1 sm1 vcnm vcpm vdd stage
xm2 vdd 0 sm1 mm2 sm2 vcnm vcpm vdd stage
xm3 vdd 0 sm2 mm3 sm3 vcnm vcpm vdd stage
xm4 vdd 0 sm3 mm4 sm4 vcnm vcpm vdd stage

* CSIp driven by a falling step
xb1p vdd 0 clkb sb1 vcp starved_inverter_p
vqb  sb1 gb1 0
xb1v gb1 vdd vdd varactor
xb2  vdd 0 sb1 mb2 sb2 vcn vcp vdd stage
xb3  vdd 0 sb2 mb3 sb3 vcn vcp vdd stage

.save v(clk) v(clkb) v(ma1) v(sa1) v(ma2) v(sa2) v(mc2) v(sc2) v(sb1)
.save v(sp1) v(sp2) v(sp3) v(sm1) v(sm2)
.save @m.xa2.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xa2.xn.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xa2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xc2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xc2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
.save i(v.xa2.vq) i(v.xc2.vq)

.control
set num_threads=1

* The slowest chain is the positive one, so the run stops once its third
* stage has switched. A chain that never switches runs to the limit and its
* measures fail.
stop when v(sp3) > $&half
tran 10p $&limit 0 50p

* crossings
meas tran tclk  when v(clk)=$&half  rise=1
meas tran tclkb when v(clkb)=$&half fall=1
meas tran tma1  when v(ma1)=$&half  fall=1
meas tran tsa1  when v(sa1)=$&half  rise=1
meas tran tma2  when v(ma2)=$&half  fall=1
meas tran tsa2  when v(sa2)=$&half  rise=1
meas tran tmc2  when v(mc2)=$&half  fall=1
meas tran tsc2  when v(sc2)=$&half  rise=1
meas tran tsb1  when v(sb1)=$&half  rise=1
meas tran tsp1  when v(sp1)=$&half  rise=1
meas tran tsp2  when v(sp2)=$&half  rise=1
meas tran tsm1  when v(sm1)=$&half  rise=1
meas tran tsm2  when v(sm2)=$&half  rise=1

* channel charge into each output until it crosses
let in_mid  = @m.xa2.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xa2.xn.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
let in_out  = @m.xa2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xa2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
let in_out0 = @m.xc2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xc2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
let in_var  = i(v.xa2.vq)
let in_var0 = i(v.xc2.vq)
meas tran q_mid  integ in_mid  from=0 to=$&tma2
meas tran q_out  integ in_out  from=0 to=$&tsa2
meas tran q_out0 integ in_out0 from=0 to=$&tsc2
meas tran q_var  integ in_var  from=0 to=$&tsa2
meas tran q_var0 integ in_var0 from=0 to=$&tsc2

* delays
let tsn    = tma1 - tclk
let tsp    = tsb1 - tclkb
let tdn    = tma2 - tsa1
let tdp    = tsa2 - tma2
let tdp0   = tsc2 - tmc2
let tstage = tsa2 - tsa1
let gain   = ((tsp2 - tsp1) - (tsm2 - tsm1)) / dv
print tsn tsp tdn tdp tdp0 tstage gain q_mid q_out q_out0 q_var q_var0
quit
.endc
.end
