Starving current mismatch over 40 samples
* ---------------------------------------------------------------------------
* mismatch.sp   Starving current spread over forty samples
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script and
* loads the mismatch section of the corner (tt_mm, ss_mm, ff_mm). Every
* instance below draws its own mismatch, so one operating point holds all
* forty samples. The seed is fixed to keep the samples the same on every run.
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
print @m.xs1.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs1.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs2.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs2.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs3.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs3.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs4.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs4.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs5.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs5.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs6.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs6.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs7.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs7.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs8.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs8.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs9.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs9.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs10.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs10.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs11.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs11.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs12.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs12.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs13.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs13.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs14.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs14.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs15.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs15.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs16.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs16.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs17.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs17.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs18.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs18.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs19.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs19.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs20.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs20.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs21.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs21.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs22.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs22.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs23.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs23.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs24.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs24.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs25.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs25.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs26.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs26.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs27.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs27.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs28.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs28.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs29.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs29.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs30.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs30.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs31.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs31.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs32.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs32.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs33.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs33.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs34.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs34.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs35.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs35.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs36.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs36.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs37.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs37.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs38.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs38.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs39.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs39.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xs40.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs40.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt[id]
quit
.endc
.end
