Starving current mismatch over 40 samples
* ---------------------------------------------------------------------------
* mismatch.sp   Starving current spread over forty samples
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script and
* loads the mismatch section of the corner (tt_mm, ss_mm, ff_mm). Every
* instance below draws its own mismatch, so one operating point holds all
* forty samples. The seed is fixed to keep the samples the same on every run.
* A starving device drawn in fingers is probed as the sum of its fingers,
* which the script writes in place of the single probe.
.option seed=4021
.include header.spice

vdd vdd  0 {vdd}
vcm bias 0 {vdd/2}

* one CSIn and one CSIp, each at the start of its edge
.subckt sample vdd bias
xn  vdd 0 vdd outn bias starved_inverter_n
von outn 0 {vdd}
xp  vdd 0 0 outp bias starved_inverter_p
vop outp 0 0
.ends sample

xs1 vdd bias sample
xs2 vdd bias sample
xs3 vdd bias sample
xs4 vdd bias sample
xs5 vdd bias sample
xs6 vdd bias sample
xs7 vdd bias sample
xs8 vdd bias sample
xs9 vdd bias sample
xs10 vdd bias sample
xs11 vdd bias sample
xs12 vdd bias sample
xs13 vdd bias sample
xs14 vdd bias sample
xs15 vdd bias sample
xs16 vdd bias sample
xs17 vdd bias sample
xs18 vdd bias sample
xs19 vdd bias sample
xs20 vdd bias sample
xs21 vdd bias sample
xs22 vdd bias sample
xs23 vdd bias sample
xs24 vdd bias sample
xs25 vdd bias sample
xs26 vdd bias sample
xs27 vdd bias sample
xs28 vdd bias sample
xs29 vdd bias sample
xs30 vdd bias sample
xs31 vdd bias sample
xs32 vdd bias sample
xs33 vdd bias sample
xs34 vdd bias sample
xs35 vdd bias sample
xs36 vdd bias sample
xs37 vdd bias sample
xs38 vdd bias sample
xs39 vdd bias sample
xs40 vdd bias sample

.control
set num_threads=1
op
let n1 = @m.xs1.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = @m.xs1.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n1 p1
let n2 = @m.xs2.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p2 = @m.xs2.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n2 p2
let n3 = @m.xs3.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = @m.xs3.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n3 p3
let n4 = @m.xs4.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p4 = @m.xs4.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n4 p4
let n5 = @m.xs5.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p5 = @m.xs5.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n5 p5
let n6 = @m.xs6.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p6 = @m.xs6.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n6 p6
let n7 = @m.xs7.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p7 = @m.xs7.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n7 p7
let n8 = @m.xs8.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p8 = @m.xs8.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n8 p8
let n9 = @m.xs9.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p9 = @m.xs9.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n9 p9
let n10 = @m.xs10.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p10 = @m.xs10.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n10 p10
let n11 = @m.xs11.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p11 = @m.xs11.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n11 p11
let n12 = @m.xs12.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p12 = @m.xs12.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n12 p12
let n13 = @m.xs13.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p13 = @m.xs13.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n13 p13
let n14 = @m.xs14.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p14 = @m.xs14.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n14 p14
let n15 = @m.xs15.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p15 = @m.xs15.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n15 p15
let n16 = @m.xs16.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p16 = @m.xs16.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n16 p16
let n17 = @m.xs17.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p17 = @m.xs17.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n17 p17
let n18 = @m.xs18.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p18 = @m.xs18.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n18 p18
let n19 = @m.xs19.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p19 = @m.xs19.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n19 p19
let n20 = @m.xs20.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p20 = @m.xs20.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n20 p20
let n21 = @m.xs21.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p21 = @m.xs21.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n21 p21
let n22 = @m.xs22.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p22 = @m.xs22.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n22 p22
let n23 = @m.xs23.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p23 = @m.xs23.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n23 p23
let n24 = @m.xs24.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p24 = @m.xs24.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n24 p24
let n25 = @m.xs25.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p25 = @m.xs25.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n25 p25
let n26 = @m.xs26.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p26 = @m.xs26.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n26 p26
let n27 = @m.xs27.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p27 = @m.xs27.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n27 p27
let n28 = @m.xs28.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p28 = @m.xs28.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n28 p28
let n29 = @m.xs29.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p29 = @m.xs29.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n29 p29
let n30 = @m.xs30.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p30 = @m.xs30.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n30 p30
let n31 = @m.xs31.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p31 = @m.xs31.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n31 p31
let n32 = @m.xs32.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p32 = @m.xs32.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n32 p32
let n33 = @m.xs33.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p33 = @m.xs33.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n33 p33
let n34 = @m.xs34.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p34 = @m.xs34.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n34 p34
let n35 = @m.xs35.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p35 = @m.xs35.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n35 p35
let n36 = @m.xs36.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p36 = @m.xs36.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n36 p36
let n37 = @m.xs37.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p37 = @m.xs37.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n37 p37
let n38 = @m.xs38.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p38 = @m.xs38.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n38 p38
let n39 = @m.xs39.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p39 = @m.xs39.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n39 p39
let n40 = @m.xs40.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id]
let p40 = @m.xs40.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print n40 p40
quit
.endc
.end
