* Extraction-like core with both stages: fingers in both orientations,
* the M1 replica, a dummy on the degeneration node and a trim switch
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD
+ VSS1 VSS2
X0 xcg_casc bias_cg SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 SOURCE bias_cg xcg_casc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 INTERSTAGE xcg_casg xcg_casc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X3 xcs_casc bias_cs xcs_degen VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X4 xcs_degen bias_cs xcs_casc VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X5 xcs_degen xcs_degen xcs_degen VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X6 TANK xcs_casg xcs_casc VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X7 TANK sw sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
X8 sw TRIM0 VSS2 VSS2 sky130_fd_pr__nfet_01v8 w=3 l=0.15
X9 INTERSTAGE bias_cs sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X10 xbias_top xbias_top SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
