* starved_inverter_n
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt starved_inverter_n vdd vss in out bias
XM1n tail in out vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XM0n_0 vss bias tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XM0n_1 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XM0n_2 vss bias tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
XM2p vdd in out vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
.ends starved_inverter_n
