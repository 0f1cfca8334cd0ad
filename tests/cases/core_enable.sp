* Extraction-like core: a filtered enable with its filter resistor in two
* pieces, an inverter, a clamp, a follower from the filtered enable, both
* cascodes gated from EN through resistors, M1 and its replica
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
X0 EN a VSS1 sky130_fd_pr__res_high_po_0p35 l=10
X1 a enf VSS1 sky130_fd_pr__res_high_po_0p35 l=10
X2 enf VSS1 VSS1 sky130_fd_pr__res_high_po_0p35 l=200
X3 VDD enb VSS1 sky130_fd_pr__res_high_po_0p35 l=100
X4 VSS1 enf enb VSS1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 top enb VSS1 VSS1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 VDD enf MID VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X7 EN cscasg VSS2 sky130_fd_pr__res_high_po_0p69 l=20
X8 cscasc cscasg TANK VSS2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X9 SOURCE top top VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X10 EN cgcasg VSS1 sky130_fd_pr__res_high_po_0p69 l=20
X11 INTERSTAGE cgcasg cgcasc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X12 cgcasc BIAS_CG SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends taigate_core
