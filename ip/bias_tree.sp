* ----------------------------------------------------------------------------
* bias_tree.sp    Replica bias for the CG and CS devices
* ----------------------------------------------------------------------------

.subckt bias_tree IREF BIAS_CG BIAS_CS VDD VSS

* level shift
* M3 runs near the replica's current density, so its gate needs the
* replica VGS plus its degeneration drop. IREF through RSHIFT supplies
* that drop, which then tracks the degeneration resistors in process and
* temperature. RSHIFT is five segments in series, as drawn, because each
* segment's head resistance adds to the shift.
xrsh1  IREF  SH1  VSS sky130_fd_pr__res_high_po w=0.69 l=2
xrsh2  SH1   SH2  VSS sky130_fd_pr__res_high_po w=0.69 l=2
xrsh3  SH2   SH3  VSS sky130_fd_pr__res_high_po w=0.69 l=2
xrsh4  SH3   SH4  VSS sky130_fd_pr__res_high_po w=0.69 l=2
xrsh5  SH4   TOP  VSS sky130_fd_pr__res_high_po w=0.69 l=2

* M1 replica
* One 2.5 um finger of M1 at 50 uA. Diode connected, its VDS is near
* 0.85 V, close to M1's own VDS under the VDD-gated cascode. Its source
* is grounded directly, because a poly copy of the coil's resistance
* would follow the resistor corners while the coil does not.
xmr1   TOP   TOP  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+      ad=0.725 as=0.725 pd=5.58 ps=5.58

* isolation resistors
* 20 kohm into the M1 gate bypass filters the replica noise above about
* 2 MHz. The CS gate is AC coupled, so 20 kohm there loads the interstage
* by about 3 percent.
xriscg TOP   BIAS_CG VSS sky130_fd_pr__res_high_po w=0.69 l=41
xriscs IREF  BIAS_CS VSS sky130_fd_pr__res_high_po w=0.69 l=41
.ends bias_tree
