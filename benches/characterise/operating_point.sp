Starving device operating points of one stage
* ---------------------------------------------------------------------------
* operating_point.sp   Starving currents at the start of each edge
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script.
.include header.spice

vdd  vdd  0 {vdd}
vcm  bias 0 {vdd/2}

* CSIn as the rising edge arrives, its output still at vdd
xn  vdd 0 vdd outn bias starved_inverter_n
von outn 0 {vdd}

* CSIp as the falling edge arrives, its output still at vss
xp  vdd 0 0 outp bias starved_inverter_p
vop outp 0 0

.control
set num_threads=1
op
let idn     = @m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let gmn     = @m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[gm]
let idp     = @m.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
let gmp     = @m.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[gm]
let cell_n  = -i(von)
let cell_p  = i(vop)
let tail    = v(xn.tail)
let head    = v(xp.head)
print idn gmn idp gmp cell_n cell_p tail head
quit
.endc
.end
