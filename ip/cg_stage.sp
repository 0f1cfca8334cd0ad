* ----------------------------------------------------------------------------
* cg_stage.sp    Cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt cg_stage RFIN SOURCE INTERSTAGE BIAS_CG ENF VDD VSS1

* input DC block
* 3 x 3.5 pF leaves 6 ohm in series at 2.44 GHz, which the source node's
* own inductive part cancels with Ls at 10 nH. The bottom plates face
* RFIN, so their substrate capacitance sits on the 50 ohm side.
xcin1  SOURCE RFIN sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcin2  SOURCE RFIN sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcin3  SOURCE RFIN sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* common-gate device
* 48 x 2.5 um, a mirror of the one-finger replica in bias_tree, whose
* source is SOURCE too, so 48 x 50 uA flows whatever the coil's DC
* resistance. More fingers would lower the noise figure at slow_hot but
* take the input resistance under 26 ohm at fast_cold.
xm1    CASC BIAS_CG SOURCE VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=48
+      ad=34.8 as=18.125 pd=267.84 ps=139.5

* cascode
* Drawn finger by finger on M1's own diffusion, so the cascode node is
* one contacted stripe between the two gates of each finger, strapped
* along the row, and carries almost no wiring. Its junction is given to
* M1 alone. At 70 fF more, M2's noise would cost 0.15 dB at slow_hot.
* The interstage swing divides between M2 and M1.
xm2    INTERSTAGE CASG CASC VSS1 sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=48
+      ad=17.4 as=0 pd=133.92 ps=0

* cascode gate
* Held at ENF, 0.95 of EN, through 10 kohm and decoupled to this stage's
* own ground, so that neither a bounce of VDD nor one of the CS ground
* reaches M2's gate. The 5% below the pin leaves room for the interstage
* swing that Cgd brings onto the gate. In power-down it sits at VSS1.
xrcasg ENF CASG VSS1 sky130_fd_pr__res_high_po w=0.69 l=20
xccasg CASG VSS1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bypass
* 3.6 pF holds the M1 gate within 18 ohm of ground at 2.44 GHz, so the
* input resistance stays 1/gm
xcbcg1 BIAS_CG VSS1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbcg2 BIAS_CG VSS1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* supply decoupling
* 1.8 pF with about 24 ohm in series. Undamped, the VDD bond wire and
* this capacitor would ring near 3.7 GHz, inside the stability sweep.
xcdec  VDD DECAY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdec1 DECAY VSS1 VSS1 sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec2 DECAY VSS1 VSS1 sky130_fd_pr__res_high_po w=5.73 l=0.52

* interstage damping
* About 510 ohm. The pad and the wiring put about 215 fF on INTERSTAGE,
* so R_int must stay near 400 ohm for a loaded Q under 2 at every corner.
xr1    INTERSTAGE VDD VSS1 sky130_fd_pr__res_high_po w=2.85 l=3.0
.ends cg_stage
