* Schematic-like core, whose CG cascode node lies inside a stage
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
xcg SOURCE INTERSTAGE VSS1 stage
X3 xcs_casc bias_cs xcs_degen VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X6 TANK xcs_casg xcs_casc VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
.subckt stage SOURCE INTERSTAGE VSS1
xm1 casc bias SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xm2 INTERSTAGE casg casc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends stage
