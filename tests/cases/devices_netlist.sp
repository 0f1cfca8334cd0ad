* Two levels of subcircuits, a continuation line and a kit resistor
.subckt pair D G S VSS
xm1 D G MID VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
xm2 MID G
+ S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
xr1 MID VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10
.ends pair
.subckt top A B C VSS
xp A B C VSS pair
xm3 C A 0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
.ends top
