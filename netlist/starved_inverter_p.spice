* starved_inverter_p
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt starved_inverter_p vdd vss in out bias
XM2n out in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XM0p_0 vdd bias head vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM0p_1 head bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM0p_2 vdd bias head vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM0p_3 head bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM0p_4 vdd bias head vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM0p_5 head bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XM1p out in head vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
.ends starved_inverter_p
