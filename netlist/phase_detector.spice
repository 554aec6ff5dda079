* phase_detector
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt phase_detector_row vdd vss in q qb h hb clk out
Xarb_nf arb_m qb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xarb_nn q in arb_m vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xarb_pf vdd qb q vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xarb_pn q in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xbuf_n qn q vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xbuf_p qn q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xgate_nf gate_m clk vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xgate_nn sn qn gate_m vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xgate_pf vdd clk sn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xgate_pn sn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xhold_nf hold_m hb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xhold_nn h sn hold_m vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xhold_pf vdd hb h vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xhold_pn h sn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
Xdrv_n out h vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1
Xdrv_p out h vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
.ends phase_detector_row

.subckt phase_detector vdd vss clk a b out outb
Xupper vdd vss a q qb h hb clk out phase_detector_row
Xlower vdd vss b qb q hb h clk outb phase_detector_row
.ends phase_detector
