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

* one bias moved alone, as in VCDL+ and VCDL-
xq1 vdd 0 clk mq1 sq1 vcnp vcp vdd stage
xq2 vdd 0 sq1 mq2 sq2 vcnp vcp vdd stage
xq3 vdd 0 sq2 mq3 sq3 vcnp vcp vdd stage
xr1 vdd 0 clk mr1 sr1 vcnm vcp vdd stage
xr2 vdd 0 sr1 mr2 sr2 vcnm vcp vdd stage
xr3 vdd 0 sr2 mr3 sr3 vcnm vcp vdd stage
xu1 vdd 0 clk mu1 su1 vcn vcpp vdd stage
xu2 vdd 0 su1 mu2 su2 vcn vcpp vdd stage
xu3 vdd 0 su2 mu3 su3 vcn vcpp vdd stage
xw1 vdd 0 clk mw1 sw1 vcn vcpm vdd stage
xw2 vdd 0 sw1 mw2 sw2 vcn vcpm vdd stage
xw3 vdd 0 sw2 mw3 sw3 vcn vcpm vdd stage

* pfet bias moved alone, bit 0 on the second stage
xy1 vdd 0 clk my1 sy1 vcn vcpp vdd stage
xy2 vdd 0 sy1 my2 sy2 vcn vcpp 0   stage
xy3 vdd 0 sy2 my3 sy3 vcn vcpp vdd stage
xz1 vdd 0 clk mz1 sz1 vcn vcpm vdd stage
xz2 vdd 0 sz1 mz2 sz2 vcn vcpm 0   stage
xz3 vdd 0 sz2 mz3 sz3 vcn vcpm vdd stage

* CSIp driven by a falling step
xb1p vdd 0 clkb sb1 vcp starved_inverter_p
vqb  sb1 gb1 0
xb1v gb1 vdd vdd varactor
xb2  vdd 0 sb1 mb2 sb2 vcn vcp vdd stage
xb3  vdd 0 sb2 mb3 sb3 vcn vcp vdd stage

.save v(clk) v(clkb) v(ma1) v(sa1) v(ma2) v(sa2) v(mc2) v(sc2) v(sb1)
.save v(sp1) v(sp2) v(sp3) v(sm1) v(sm2)
.save v(sq1) v(sq2) v(sr1) v(sr2) v(su1) v(su2) v(sw1) v(sw2) v(sy1) v(sy2) v(sz1) v(sz2)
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
meas tran tsq1  when v(sq1)=$&half  rise=1
meas tran tsq2  when v(sq2)=$&half  rise=1
meas tran tsr1  when v(sr1)=$&half  rise=1
meas tran tsr2  when v(sr2)=$&half  rise=1
meas tran tsu1  when v(su1)=$&half  rise=1
meas tran tsu2  when v(su2)=$&half  rise=1
meas tran tsw1  when v(sw1)=$&half  rise=1
meas tran tsw2  when v(sw2)=$&half  rise=1
meas tran tsy1  when v(sy1)=$&half  rise=1
meas tran tsy2  when v(sy2)=$&half  rise=1
meas tran tsz1  when v(sz1)=$&half  rise=1
meas tran tsz2  when v(sz2)=$&half  rise=1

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

* stage delay moved by each starving current alone
let gain_n  = ((tsq2 - tsq1) - (tsr2 - tsr1)) / dv
let gain_p  = ((tsu2 - tsu1) - (tsw2 - tsw1)) / dv
let gain_p0 = ((tsy2 - tsy1) - (tsz2 - tsz1)) / dv
print tsn tsp tdn tdp tdp0 tstage gain gain_n gain_p gain_p0 q_mid q_out q_out0 q_var q_var0
quit
.endc
.end
