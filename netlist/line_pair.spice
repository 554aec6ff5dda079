* line_pair
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt line_pair vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 outp outn
Xplus vdd vss clk outp inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 delay_line
Xminus vdd vss clk outn inn inp an0 an1 an2 an3 an4 an5 an6 delay_line
.ends line_pair
