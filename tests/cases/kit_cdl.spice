* CDL in the kit's form, for the schematic writer
*.GLOBAL sub!

.SUBCKT clamp_resistor pin1 pin2
*.PININFO pin1:B pin2:B
RR1 pin1 mid 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0
+ b=0
RR2 mid pin2 1.2K $SUB=sub! $[res_rppd] m=1 l=3.54u w=500n ps=180n
MN0 pin2 pin1 sub! sub! sg13_hv_nmos m=1 w=2u l=450n ng=1
+ as=1p
.ENDS
