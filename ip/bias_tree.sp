* ----------------------------------------------------------------------------
* bias_tree.sp    Mirror bias, mid-supply and power-down of the core
* ----------------------------------------------------------------------------

.subckt bias_tree IREF EN ENF SOURCE BIAS_CG BIAS_CS MID VDD VSS1

* ============================================================================
* Mirror bias
* ============================================================================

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

* ============================================================================
* Enable
* ============================================================================

* enable filter
* 11 kohm over 200 kohm holds ENF at 0.95 of EN. The pin couples to its
* neighbouring bond wires, and a gate at the full pin level would ride
* that ripple above the 1.98 V rating. ENF also holds both cascode gates
* and the bank's gate dividers. About 0.4 pF takes the ripple down
* 35 dB at 2.44 GHz with a time constant of 4 ns. It draws 9 uA from EN
* while EN is high.
xrenf  EN    ENF  VSS1 sky130_fd_pr__res_high_po w=0.35 l=10
xrenp  ENF   VSS1 VSS1 sky130_fd_pr__res_high_po w=0.35 l=200
xcenf  ENF   VSS1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* enable inverter
* 100 kohm, so 18 uA flows at 1.8 V while EN is high, and 1 um pulls ENB
* within a few mV of VSS1. With EN low the resistor pulls ENB to VDD and
* nothing conducts.
xren   VDD   ENB  VSS1 sky130_fd_pr__res_high_po w=0.35 l=100
xmen   ENB   ENF  VSS1 VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica clamp
* ENB high takes the replica node, and through RSHIFT and the isolation
* resistors IREF and both gate biases, to VSS1. With the reference off
* it carries only the discharge of the bypasses, so 1 um will do.
xmoff  TOP   ENB  VSS1 VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Mid-supply
* ============================================================================

* MID follower
* The off trim switches' drains return to MID and swing about it. A
* follower from ENF puts MID near half the supply, so a drain at -20 dBm
* neither forward biases its junction nor passes 1.98 V. 50 kohm sets
* about 17 uA, and the keepers of on switches add to it. One 2.5 um
* finger holds MID within 0.1 V from code 0 to code 7 at tt. With EN low
* the follower has no gate drive and MID falls to VSS1, so no keeper
* draws current.
xmmid  VDD   ENF  MID  VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+      ad=0.725 as=0.725 pd=5.58 ps=5.58
xrmid  MID   VSS1 VSS1 sky130_fd_pr__res_high_po w=0.35 l=50
.ends bias_tree
