Nine-stage line delays and gain against the model
* ---------------------------------------------------------------------------
* line.sp   Schematic lines for the model check
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script.
* Each line is a dummy stage, seven trimmable stages and a dummy stage, and
* its output drives one CSIn that stands in for the phase detector.
.include header.spice

.param dv   = 5m
.param vm   = {vdd/2}
.csparam half  = {vdd/2}
.csparam dv    = {dv}
.csparam limit = 50u

.subckt stage vdd vss in mid out vcn vcp a
xn  vdd vss in mid vcn starved_inverter_n
xp  vdd vss mid out vcp starved_inverter_p
xv  out a vdd varactor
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

* ---------------------------------------------------------------------------
* Lines
* ---------------------------------------------------------------------------
* all ones
xl0_0 vdd 0 clk l0m0 l0s0 vcn vcp vdd stage
xl0_1 vdd 0 l0s0 l0m1 l0s1 vcn vcp vdd stage
xl0_2 vdd 0 l0s1 l0m2 l0s2 vcn vcp vdd stage
xl0_3 vdd 0 l0s2 l0m3 l0s3 vcn vcp vdd stage
xl0_4 vdd 0 l0s3 l0m4 l0s4 vcn vcp vdd stage
xl0_5 vdd 0 l0s4 l0m5 l0s5 vcn vcp vdd stage
xl0_6 vdd 0 l0s5 l0m6 l0s6 vcn vcp vdd stage
xl0_7 vdd 0 l0s6 l0m7 l0s7 vcn vcp vdd stage
xl0_8 vdd 0 l0s7 l0m8 out_l0 vcn vcp vdd stage
xl0_load vdd 0 out_l0 l0_end vcn starved_inverter_n

* bit 0 cleared
xl1_0 vdd 0 clk l1m0 l1s0 vcn vcp vdd stage
xl1_1 vdd 0 l1s0 l1m1 l1s1 vcn vcp 0   stage
xl1_2 vdd 0 l1s1 l1m2 l1s2 vcn vcp vdd stage
xl1_3 vdd 0 l1s2 l1m3 l1s3 vcn vcp vdd stage
xl1_4 vdd 0 l1s3 l1m4 l1s4 vcn vcp vdd stage
xl1_5 vdd 0 l1s4 l1m5 l1s5 vcn vcp vdd stage
xl1_6 vdd 0 l1s5 l1m6 l1s6 vcn vcp vdd stage
xl1_7 vdd 0 l1s6 l1m7 l1s7 vcn vcp vdd stage
xl1_8 vdd 0 l1s7 l1m8 out_l1 vcn vcp vdd stage
xl1_load vdd 0 out_l1 l1_end vcn starved_inverter_n

* every bit cleared
xl7_0 vdd 0 clk l7m0 l7s0 vcn vcp vdd stage
xl7_1 vdd 0 l7s0 l7m1 l7s1 vcn vcp 0   stage
xl7_2 vdd 0 l7s1 l7m2 l7s2 vcn vcp 0   stage
xl7_3 vdd 0 l7s2 l7m3 l7s3 vcn vcp 0   stage
xl7_4 vdd 0 l7s3 l7m4 l7s4 vcn vcp 0   stage
xl7_5 vdd 0 l7s4 l7m5 l7s5 vcn vcp 0   stage
xl7_6 vdd 0 l7s5 l7m6 l7s6 vcn vcp 0   stage
xl7_7 vdd 0 l7s6 l7m7 l7s7 vcn vcp 0   stage
xl7_8 vdd 0 l7s7 l7m8 out_l7 vcn vcp vdd stage
xl7_load vdd 0 out_l7 l7_end vcn starved_inverter_n

* all ones, positive input as in VCDL+
xp0_0 vdd 0 clk p0m0 p0s0 vcnp vcpp vdd stage
xp0_1 vdd 0 p0s0 p0m1 p0s1 vcnp vcpp vdd stage
xp0_2 vdd 0 p0s1 p0m2 p0s2 vcnp vcpp vdd stage
xp0_3 vdd 0 p0s2 p0m3 p0s3 vcnp vcpp vdd stage
xp0_4 vdd 0 p0s3 p0m4 p0s4 vcnp vcpp vdd stage
xp0_5 vdd 0 p0s4 p0m5 p0s5 vcnp vcpp vdd stage
xp0_6 vdd 0 p0s5 p0m6 p0s6 vcnp vcpp vdd stage
xp0_7 vdd 0 p0s6 p0m7 p0s7 vcnp vcpp vdd stage
xp0_8 vdd 0 p0s7 p0m8 out_p0 vcnp vcpp vdd stage
xp0_load vdd 0 out_p0 p0_end vcnp starved_inverter_n

* all ones, positive input as in VCDL-
xm0_0 vdd 0 clk m0m0 m0s0 vcnm vcpm vdd stage
xm0_1 vdd 0 m0s0 m0m1 m0s1 vcnm vcpm vdd stage
xm0_2 vdd 0 m0s1 m0m2 m0s2 vcnm vcpm vdd stage
xm0_3 vdd 0 m0s2 m0m3 m0s3 vcnm vcpm vdd stage
xm0_4 vdd 0 m0s3 m0m4 m0s4 vcnm vcpm vdd stage
xm0_5 vdd 0 m0s4 m0m5 m0s5 vcnm vcpm vdd stage
xm0_6 vdd 0 m0s5 m0m6 m0s6 vcnm vcpm vdd stage
xm0_7 vdd 0 m0s6 m0m7 m0s7 vcnm vcpm vdd stage
xm0_8 vdd 0 m0s7 m0m8 out_m0 vcnm vcpm vdd stage
xm0_load vdd 0 out_m0 m0_end vcnm starved_inverter_n

* every bit cleared, positive input as in VCDL+
xp7_0 vdd 0 clk p7m0 p7s0 vcnp vcpp vdd stage
xp7_1 vdd 0 p7s0 p7m1 p7s1 vcnp vcpp 0   stage
xp7_2 vdd 0 p7s1 p7m2 p7s2 vcnp vcpp 0   stage
xp7_3 vdd 0 p7s2 p7m3 p7s3 vcnp vcpp 0   stage
xp7_4 vdd 0 p7s3 p7m4 p7s4 vcnp vcpp 0   stage
xp7_5 vdd 0 p7s4 p7m5 p7s5 vcnp vcpp 0   stage
xp7_6 vdd 0 p7s5 p7m6 p7s6 vcnp vcpp 0   stage
xp7_7 vdd 0 p7s6 p7m7 p7s7 vcnp vcpp 0   stage
xp7_8 vdd 0 p7s7 p7m8 out_p7 vcnp vcpp vdd stage
xp7_load vdd 0 out_p7 p7_end vcnp starved_inverter_n

.save v(clk) v(out_l0) v(out_l1) v(out_l7) v(out_p0) v(out_m0) v(out_p7)

.control
set num_threads=1

* the all-ones line with the positive input is the slowest
stop when v(out_p0) > $&half
tran 10p $&limit 0 100p

meas tran tclk when v(clk)=$&half rise=1
meas tran t_l0 when v(out_l0)=$&half rise=1
meas tran t_l1 when v(out_l1)=$&half rise=1
meas tran t_l7 when v(out_l7)=$&half rise=1
meas tran t_p0 when v(out_p0)=$&half rise=1
meas tran t_m0 when v(out_m0)=$&half rise=1
meas tran t_p7 when v(out_p7)=$&half rise=1

let td0   = t_l0 - tclk
let td1   = t_l1 - tclk
let td7   = t_l7 - tclk
let gain0 = (t_p0 - t_m0) / dv
let gain7 = ((t_p7 - t_m0) - (t_l7 - t_l0)) / dv
print td0 td1 td7 gain0 gain7
quit
.endc
.end
