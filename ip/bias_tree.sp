* ----------------------------------------------------------------------------
* bias_tree.sp    Mirror bias, mid-supply and power-down of the core
* ----------------------------------------------------------------------------

.subckt bias_tree IREF EN SOURCE BIAS_CG BIAS_CS MID VDD VSS1

* level shift
* M3 runs near the replica's current density, so its gate needs the
* replica VGS plus its degeneration drop. IREF through RSHIFT supplies
* that drop, which then tracks the degeneration resistors in process and
* temperature. RSHIFT is four short segments in series, as drawn, and
* their heads carry most of its resistance.
xrsh1  IREF  SH1  VSS1 sky130_fd_pr__res_high_po w=0.69 l=1.0
xrsh2  SH1   SH2  VSS1 sky130_fd_pr__res_high_po w=0.69 l=1.0
xrsh3  SH2   SH3  VSS1 sky130_fd_pr__res_high_po w=0.69 l=1.0
xrsh4  SH3   TOP  VSS1 sky130_fd_pr__res_high_po w=0.69 l=1.0

* M1 replica
* One finger of M1 at the whole reference current. Its source is M1's
* own source net, SOURCE, so the coil's DC drop cancels in the mirror.
xmr1   TOP   TOP  SOURCE VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+      ad=0.725 as=0.725 pd=5.58 ps=5.58

* isolation resistors
* 20 kohm into the M1 gate bypass filters the replica noise above about
* 2 MHz. The CS gate is AC coupled, so 20 kohm there loads the interstage
* by about 3 percent.
xriscg TOP   BIAS_CG VSS1 sky130_fd_pr__res_high_po w=0.69 l=41
xriscs IREF  BIAS_CS VSS1 sky130_fd_pr__res_high_po w=0.69 l=41

* mid-supply
* A follower from the reference node. It holds the off trim switches'
* drains near half the supply, and with the reference off it has no
* gate drive, so MID falls to VSS1 and no keeper draws current.
xmmid  VDD   IREF MID  VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+      ad=0.725 as=0.725 pd=5.58 ps=5.58
xrmid  MID   VSS1 VSS1 sky130_fd_pr__res_high_po w=0.35 l=50

* enable inverter
* 19 uA flows only while EN is high. With EN low the resistor pulls ENB
* to VDD and nothing conducts.
xren   VDD   ENB  VSS1 sky130_fd_pr__res_high_po w=0.35 l=100
xmen   ENB   EN   VSS1 VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* ENB high takes the replica node, and through RSHIFT and the isolation
* resistors both gate biases, to VSS1.
xmoff  TOP   ENB  VSS1 VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_tree
