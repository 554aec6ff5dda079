* varactor_bank
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt varactor_bank vdd g0 g1 g2 g3 g4 g5 g6 g7 g8 a0 a1 a2 a3 a4 a5 a6
XV0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV1 a0 g1 a0 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV2 a1 g2 a1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV3 a2 g3 a2 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV4 a3 g4 a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV5 a4 g5 a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV6 a5 g6 a5 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV7 a6 g7 a6 vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
XV8 vdd g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.8 L=1
.ends varactor_bank
