* Extraction-like core with both stages: fingers in both orientations,
* a dummy on the degeneration node and a trim switch
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD
+ VSS
X0 xcg_casc bias_cg SOURCE VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 SOURCE bias_cg xcg_casc VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 INTERSTAGE VDD xcg_casc VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X3 xcs_casc bias_cs xcs_degen VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X4 xcs_degen bias_cs xcs_casc VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X5 xcs_degen xcs_degen xcs_degen VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X6 TANK VDD xcs_casc VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X7 TANK sw sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
X8 sw TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X9 INTERSTAGE bias_cs sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends taigate_core
