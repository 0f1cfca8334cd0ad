* ----------------------------------------------------------------------------
* cg_stage.sp    Cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt cg_stage RFIN SOURCE INTERSTAGE BIAS_CG VDD VSS

* input DC block
* 2 x 3.5 pF leaves 9 ohm in series at 2.44 GHz, which the inductive
* part of the source node cancels. The bottom plates face RFIN, so their
* substrate capacitance sits on the 50 ohm side.
xcin1  SOURCE RFIN sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcin2  SOURCE RFIN sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* common-gate device
* 64 x 2.5 um at about 2.1 mA. The finger matches the one-finger replica
* in bias_tree, but the 30 mV drop of Ls's series resistance holds M1 below
* 64 times the replica current. gm + gmb near 28 mS puts the input
* resistance at 30 to 38 ohm, a little below 50 ohm, for noise.
xm1    CASC BIAS_CG SOURCE VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=64
+      ad=23.2 as=23.925 pd=178.56 ps=184.14

* cascode
* 64 x 1.25 um: half the width of M1 keeps the INTERSTAGE drain load low.
* The gate sits at VDD, so the interstage swing divides between M2 and M1
* and neither sees more than its rating at the input limit.
xm2    INTERSTAGE VDD CASC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=64
+      ad=11.6 as=11.9625 pd=98.56 ps=101.64

* gate bypass
* 3.6 pF holds the M1 gate within 18 ohm of ground at 2.44 GHz, so the
* input resistance stays 1/gm
xcbcg1 BIAS_CG  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbcg2 BIAS_CG  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* supply decoupling
* The cascode gates return to VDD, so VDD is held to VSS on chip.
xcdec  VDD      VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* interstage damping
* about 800 ohm, which with the coil's own loss gives R_int near 650 ohm
* and a loaded Q under 2
xr1    INTERSTAGE VDD VSS sky130_fd_pr__res_high_po w=2.85 l=5.5
.ends cg_stage
