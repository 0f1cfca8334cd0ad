* Extraction-like core whose CS cascode node feeds two gate nets
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
X0 xcg_casc bias_cg SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 INTERSTAGE xcg_casg xcg_casc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 xcs_casc gate_a xcs_degen VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X3 xcs_casc gate_b xcs_degen VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X4 TANK xcs_casg xcs_casc VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
