Starving gate noise of one stage in conduction
* ---------------------------------------------------------------------------
* noise.sp   Input-referred noise of the CSIn and CSIp
* ---------------------------------------------------------------------------
* header.spice is written for each corner by the noise script.
.include header.spice

vdd    vdd    0 {vdd}
vhalf  half   0 {vdd/2}

* CSIn with its switch on, output held at vdd/2
vbn    bias_n 0 dc {vdd/2} ac 1
xn     vdd 0 vdd outn bias_n starved_inverter_n
von    outn   half 0

* CSIp with its switch on, output held at vdd/2
vbp    bias_p 0 dc {vdd/2} ac 1
xp     vdd 0 0 outp bias_p starved_inverter_p
vop    outp   half 0

* Each output current is sensed as a voltage of 1 V per A, so the output
* densities read in A^2/Hz.
hn     sense_n 0 von 1
hp     sense_p 0 vop 1

.control
set num_threads=1
set sqrnoise
set width=400
set nobreak
set numdgt=8

* operating point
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

* CSIn spectra
noise v(sense_n) vbn dec 10 1k 10G 1
setplot noise1
let n_input          = inoise_spectrum
let n_output         = onoise_spectrum
let n_m0n_thermal    = onoise.m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt.id
let n_m0n_flicker    = onoise.m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt.1overf
let n_m0n_total      = onoise.m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt
let n_m1n_thermal    = onoise.m.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt.id
let n_m1n_flicker    = onoise.m.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt.1overf
let n_m1n_total      = onoise.m.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt
let n_m2p_thermal    = onoise.m.xn.xm2p.msky130_fd_pr__pfet_01v8_lvt.id
let n_m2p_flicker    = onoise.m.xn.xm2p.msky130_fd_pr__pfet_01v8_lvt.1overf
let n_m2p_total      = onoise.m.xn.xm2p.msky130_fd_pr__pfet_01v8_lvt
print frequency n_input n_output n_m0n_thermal n_m0n_flicker n_m0n_total n_m1n_thermal n_m1n_flicker n_m1n_total n_m2p_thermal n_m2p_flicker n_m2p_total

* CSIp spectra
noise v(sense_p) vbp dec 10 1k 10G 1
setplot noise3
let p_input          = inoise_spectrum
let p_output         = onoise_spectrum
let p_m0p_thermal    = onoise.m.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt.id
let p_m0p_flicker    = onoise.m.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt.1overf
let p_m0p_total      = onoise.m.xp.xm0p.msky130_fd_pr__pfet_01v8_lvt
let p_m1p_thermal    = onoise.m.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt.id
let p_m1p_flicker    = onoise.m.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt.1overf
let p_m1p_total      = onoise.m.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt
let p_m2n_thermal    = onoise.m.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt.id
let p_m2n_flicker    = onoise.m.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt.1overf
let p_m2n_total      = onoise.m.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt
print frequency p_input p_output p_m0p_thermal p_m0p_flicker p_m0p_total p_m1p_thermal p_m1p_flicker p_m1p_total p_m2n_thermal p_m2n_flicker p_m2n_total
quit
.endc
.end
