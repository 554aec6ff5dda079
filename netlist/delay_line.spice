* delay_line
* Written by ligand_timing.build from the cell generator; rebuild, do not edit.

.subckt delay_line vdd vss in out vcp vcn a0 a1 a2 a3 a4 a5 a6
Xbank vdd st0 st1 st2 st3 st4 st5 st6 st7 out a0 a1 a2 a3 a4 a5 a6 varactor_bank
Xn0 vdd vss in mid0 vcn starved_inverter_n
Xp0 vdd vss mid0 st0 vcp starved_inverter_p
Xn1 vdd vss st0 mid1 vcn starved_inverter_n
Xp1 vdd vss mid1 st1 vcp starved_inverter_p
Xn2 vdd vss st1 mid2 vcn starved_inverter_n
Xp2 vdd vss mid2 st2 vcp starved_inverter_p
Xn3 vdd vss st2 mid3 vcn starved_inverter_n
Xp3 vdd vss mid3 st3 vcp starved_inverter_p
Xn4 vdd vss st3 mid4 vcn starved_inverter_n
Xp4 vdd vss mid4 st4 vcp starved_inverter_p
Xn5 vdd vss st4 mid5 vcn starved_inverter_n
Xp5 vdd vss mid5 st5 vcp starved_inverter_p
Xn6 vdd vss st5 mid6 vcn starved_inverter_n
Xp6 vdd vss mid6 st6 vcp starved_inverter_p
Xn7 vdd vss st6 mid7 vcn starved_inverter_n
Xp7 vdd vss mid7 st7 vcp starved_inverter_p
Xn8 vdd vss st7 mid8 vcn starved_inverter_n
Xp8 vdd vss mid8 out vcp starved_inverter_p
.ends delay_line
