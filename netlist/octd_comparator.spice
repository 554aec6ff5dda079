* octd_comparator
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt octd_comparator vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 out outb
Xpair vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 outp outn line_pair
Xdetector vdd vss clk outp outn out outb phase_detector
.ends octd_comparator
