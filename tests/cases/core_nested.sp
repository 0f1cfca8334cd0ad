* Schematic-like core, whose CG cascode node lies inside a stage
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS
xcg SOURCE INTERSTAGE VDD VSS stage
X3 xcs_casc bias_cs xcs_degen VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X6 TANK VDD xcs_casc VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
.subckt stage SOURCE INTERSTAGE VDD VSS
xm1 casc bias SOURCE VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xm2 INTERSTAGE VDD casc VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
.ends stage
