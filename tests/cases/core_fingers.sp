* Extraction-like core: two fingers of one device in both orientations,
* a dummy, a trim unit and a replica
.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
X0 casc bias SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 SOURCE bias casc VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 SOURCE SOURCE SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X3 TANK sw sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
X4 sw TRIM0 VSS2 VSS2 sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 TANK VSS2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X6 IREF IREF SOURCE VSS1 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X7 INTERSTAGE VDD VSS1 sky130_fd_pr__res_high_po_0p69 l=5
.ends taigate_core
