Varactor charge with its node at vdd and at vss
* ---------------------------------------------------------------------------
* varactor.sp   Average varactor capacitance from 0 to vdd/2
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script.
.include header.spice

.csparam half = {vdd/2}

vdd  vdd 0 {vdd}

* gates ramp slowly from 0 to vdd/2 between 10 ns and 210 ns
von  gon  0 pwl(0 0 10n 0 210n {vdd/2} 300n {vdd/2})
voff goff 0 pwl(0 0 10n 0 210n {vdd/2} 300n {vdd/2})
xon  gon  vdd vdd varactor
xoff goff 0   vdd varactor

.control
set num_threads=1
tran 0.1n 300n 0 0.5n
meas tran q_on  integ i(von)  from=0 to=210n
meas tran q_off integ i(voff) from=0 to=210n
meas tran v_on  find v(gon)  at=210n
meas tran v_off find v(goff) at=210n
let cvar_on  = -q_on / half
let cvar_off = -q_off / half
print cvar_on cvar_off v_on v_off
quit
.endc
.end
