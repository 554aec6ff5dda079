Varactor charge spread over forty samples
* ---------------------------------------------------------------------------
* varactor_mismatch.sp   Varactor capacitance spread over forty samples
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the characterisation script and
* loads the mismatch section of the corner. Every varactor draws its own
* mismatch, and the gates ramp as in varactor.sp.
.option seed=4021
.include header.spice

vdd  vdd 0 {vdd}
vramp ramp 0 pwl(0 0 10n 0 210n {vdd/2} 300n {vdd/2})

* one varactor at each node level, the zero-volt sources carry the charge
.subckt sample ramp vdd
von  ramp gon  0
voff ramp goff 0
xon  gon  vdd vdd varactor
xoff goff 0   vdd varactor
.ends sample

xs1 ramp vdd sample
xs2 ramp vdd sample
xs3 ramp vdd sample
xs4 ramp vdd sample
xs5 ramp vdd sample
xs6 ramp vdd sample
xs7 ramp vdd sample
xs8 ramp vdd sample
xs9 ramp vdd sample
xs10 ramp vdd sample
xs11 ramp vdd sample
xs12 ramp vdd sample
xs13 ramp vdd sample
xs14 ramp vdd sample
xs15 ramp vdd sample
xs16 ramp vdd sample
xs17 ramp vdd sample
xs18 ramp vdd sample
xs19 ramp vdd sample
xs20 ramp vdd sample
xs21 ramp vdd sample
xs22 ramp vdd sample
xs23 ramp vdd sample
xs24 ramp vdd sample
xs25 ramp vdd sample
xs26 ramp vdd sample
xs27 ramp vdd sample
xs28 ramp vdd sample
xs29 ramp vdd sample
xs30 ramp vdd sample
xs31 ramp vdd sample
xs32 ramp vdd sample
xs33 ramp vdd sample
xs34 ramp vdd sample
xs35 ramp vdd sample
xs36 ramp vdd sample
xs37 ramp vdd sample
xs38 ramp vdd sample
xs39 ramp vdd sample
xs40 ramp vdd sample

.control
set num_threads=1
tran 0.5n 300n 0 1n
meas tran on1  integ i(v.xs1.von)  from=0 to=210n
meas tran off1 integ i(v.xs1.voff) from=0 to=210n
meas tran on2  integ i(v.xs2.von)  from=0 to=210n
meas tran off2 integ i(v.xs2.voff) from=0 to=210n
meas tran on3  integ i(v.xs3.von)  from=0 to=210n
meas tran off3 integ i(v.xs3.voff) from=0 to=210n
meas tran on4  integ i(v.xs4.von)  from=0 to=210n
meas tran off4 integ i(v.xs4.voff) from=0 to=210n
meas tran on5  integ i(v.xs5.von)  from=0 to=210n
meas tran off5 integ i(v.xs5.voff) from=0 to=210n
meas tran on6  integ i(v.xs6.von)  from=0 to=210n
meas tran off6 integ i(v.xs6.voff) from=0 to=210n
meas tran on7  integ i(v.xs7.von)  from=0 to=210n
meas tran off7 integ i(v.xs7.voff) from=0 to=210n
meas tran on8  integ i(v.xs8.von)  from=0 to=210n
meas tran off8 integ i(v.xs8.voff) from=0 to=210n
meas tran on9  integ i(v.xs9.von)  from=0 to=210n
meas tran off9 integ i(v.xs9.voff) from=0 to=210n
meas tran on10  integ i(v.xs10.von)  from=0 to=210n
meas tran off10 integ i(v.xs10.voff) from=0 to=210n
meas tran on11  integ i(v.xs11.von)  from=0 to=210n
meas tran off11 integ i(v.xs11.voff) from=0 to=210n
meas tran on12  integ i(v.xs12.von)  from=0 to=210n
meas tran off12 integ i(v.xs12.voff) from=0 to=210n
meas tran on13  integ i(v.xs13.von)  from=0 to=210n
meas tran off13 integ i(v.xs13.voff) from=0 to=210n
meas tran on14  integ i(v.xs14.von)  from=0 to=210n
meas tran off14 integ i(v.xs14.voff) from=0 to=210n
meas tran on15  integ i(v.xs15.von)  from=0 to=210n
meas tran off15 integ i(v.xs15.voff) from=0 to=210n
meas tran on16  integ i(v.xs16.von)  from=0 to=210n
meas tran off16 integ i(v.xs16.voff) from=0 to=210n
meas tran on17  integ i(v.xs17.von)  from=0 to=210n
meas tran off17 integ i(v.xs17.voff) from=0 to=210n
meas tran on18  integ i(v.xs18.von)  from=0 to=210n
meas tran off18 integ i(v.xs18.voff) from=0 to=210n
meas tran on19  integ i(v.xs19.von)  from=0 to=210n
meas tran off19 integ i(v.xs19.voff) from=0 to=210n
meas tran on20  integ i(v.xs20.von)  from=0 to=210n
meas tran off20 integ i(v.xs20.voff) from=0 to=210n
meas tran on21  integ i(v.xs21.von)  from=0 to=210n
meas tran off21 integ i(v.xs21.voff) from=0 to=210n
meas tran on22  integ i(v.xs22.von)  from=0 to=210n
meas tran off22 integ i(v.xs22.voff) from=0 to=210n
meas tran on23  integ i(v.xs23.von)  from=0 to=210n
meas tran off23 integ i(v.xs23.voff) from=0 to=210n
meas tran on24  integ i(v.xs24.von)  from=0 to=210n
meas tran off24 integ i(v.xs24.voff) from=0 to=210n
meas tran on25  integ i(v.xs25.von)  from=0 to=210n
meas tran off25 integ i(v.xs25.voff) from=0 to=210n
meas tran on26  integ i(v.xs26.von)  from=0 to=210n
meas tran off26 integ i(v.xs26.voff) from=0 to=210n
meas tran on27  integ i(v.xs27.von)  from=0 to=210n
meas tran off27 integ i(v.xs27.voff) from=0 to=210n
meas tran on28  integ i(v.xs28.von)  from=0 to=210n
meas tran off28 integ i(v.xs28.voff) from=0 to=210n
meas tran on29  integ i(v.xs29.von)  from=0 to=210n
meas tran off29 integ i(v.xs29.voff) from=0 to=210n
meas tran on30  integ i(v.xs30.von)  from=0 to=210n
meas tran off30 integ i(v.xs30.voff) from=0 to=210n
meas tran on31  integ i(v.xs31.von)  from=0 to=210n
meas tran off31 integ i(v.xs31.voff) from=0 to=210n
meas tran on32  integ i(v.xs32.von)  from=0 to=210n
meas tran off32 integ i(v.xs32.voff) from=0 to=210n
meas tran on33  integ i(v.xs33.von)  from=0 to=210n
meas tran off33 integ i(v.xs33.voff) from=0 to=210n
meas tran on34  integ i(v.xs34.von)  from=0 to=210n
meas tran off34 integ i(v.xs34.voff) from=0 to=210n
meas tran on35  integ i(v.xs35.von)  from=0 to=210n
meas tran off35 integ i(v.xs35.voff) from=0 to=210n
meas tran on36  integ i(v.xs36.von)  from=0 to=210n
meas tran off36 integ i(v.xs36.voff) from=0 to=210n
meas tran on37  integ i(v.xs37.von)  from=0 to=210n
meas tran off37 integ i(v.xs37.voff) from=0 to=210n
meas tran on38  integ i(v.xs38.von)  from=0 to=210n
meas tran off38 integ i(v.xs38.voff) from=0 to=210n
meas tran on39  integ i(v.xs39.von)  from=0 to=210n
meas tran off39 integ i(v.xs39.voff) from=0 to=210n
meas tran on40  integ i(v.xs40.von)  from=0 to=210n
meas tran off40 integ i(v.xs40.voff) from=0 to=210n
print on1 off1
print on2 off2
print on3 off3
print on4 off4
print on5 off5
print on6 off6
print on7 off7
print on8 off8
print on9 off9
print on10 off10
print on11 off11
print on12 off12
print on13 off13
print on14 off14
print on15 off15
print on16 off16
print on17 off17
print on18 off18
print on19 off19
print on20 off20
print on21 off21
print on22 off22
print on23 off23
print on24 off24
print on25 off25
print on26 off26
print on27 off27
print on28 off28
print on29 off29
print on30 off30
print on31 off31
print on32 off32
print on33 off33
print on34 off34
print on35 off35
print on36 off36
print on37 off37
print on38 off38
print on39 off39
print on40 off40
quit
.endc
.end
