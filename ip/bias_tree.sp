* ----------------------------------------------------------------------------
* bias_tree.sp    Replica bias for the CG, cascode and CS devices
* ----------------------------------------------------------------------------

.subckt bias_tree IREF BIAS_CG BIAS_CAS BIAS_CS VDD VSS

* replica stack
* IREF falls through RSHIFT before it reaches the M2 replica, whose gate sits
* at the top (BIAS_CAS) and whose drain feeds the M1 replica gate (XCG). The
* M1 replica then runs at VDS = VGS1 - VGS2 + IREF x RSHIFT, about 0.3 V,
* and M1 sees the same VDS because M2 copies the replica's cascode.
* The tap between the two RSHIFT parts is BIAS_CS. M3 uses the M1 replica's
* finger and current density, so its gate needs VGS1 plus its degeneration
* drop, and the lower part adds that drop. The M3 current is then IREF times
* a poly resistor ratio. The two parts are about 3.6 and 4.4 kohm, so the
* M1 replica's VDS sits near 0.34 V and the tap 0.22 V above XCG.
xrsh1  IREF    BIAS_CS VSS sky130_fd_pr__res_high_po w=0.69 l=6.6
xrsh2  BIAS_CS XCG     VSS sky130_fd_pr__res_high_po w=0.69 l=8.2
xmr2   XCG   IREF  YREP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.25 nf=1
+      ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmr1   YREP  XCG   SREP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+      ad=0.725 as=0.725 pd=5.58 ps=5.58

* Ls drop in the replica
* 44 times the 15 ohm series resistance of the 10 nH coil
xrls   SREP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.72

* isolation to the gate bypasses
* 20 kohm into the stage's bypass MIMs filters the replica noise above
* about 2 MHz
xriscg  XCG  BIAS_CG  VSS sky130_fd_pr__res_high_po w=0.69 l=41
xriscas IREF BIAS_CAS VSS sky130_fd_pr__res_high_po w=0.69 l=41
.ends bias_tree
