* Extraction-like core whose CS cascode node feeds two gate nets
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS
X0 xcg_casc bias_cg SOURCE VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 xcs_casc gate_a xcs_degen VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 xcs_casc gate_b xcs_degen VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X3 TANK VDD xcs_casc VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
