* starved_inverter_p
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt starved_inverter_p vdd vss in out bias
XM2n out in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5
XM0p head bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM1p out in head vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.5
.ends starved_inverter_p
