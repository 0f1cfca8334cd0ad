* ----------------------------------------------------------------------------
* cg_stage.sp    Cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt cg_stage RFIN SOURCE INTERSTAGE BIAS_CG BIAS_CAS VDD VSS

* input DC block
* 2 x 1.8 pF gives 18 ohm in series at 2.44 GHz; Ls is sized a little low
* so its susceptance cancels it
xcin1  RFIN SOURCE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2  RFIN SOURCE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-gate device
* 44 x 2.5 um at 2.2 mA: gm + gmb about 22 mS, so 1/gm sets the 50 ohm match;
* the finger matches the one-finger replica in bias_tree (ratio 44)
xm1    CASC BIAS_CG SOURCE VSS sky130_fd_pr__nfet_01v8 l=0.15 w=110 nf=44
+      ad=15.95 as=16.675 pd=122.76 ps=128.34

* cascode
* 44 x 1.25 um: half the width of M1 keeps the INTERSTAGE drain load low
xm2    INTERSTAGE BIAS_CAS CASC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=55 nf=44
+      ad=7.975 as=8.3375 pd=67.76 ps=70.84

* gate bypass
* 3.6 pF holds the M1 gate within 18 ohm of ground at 2.44 GHz, so the
* input resistance stays 1/gm; the cascode gate needs less
xcbcg1 BIAS_CG  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbcg2 BIAS_CG  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbcas BIAS_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* interstage damping
* about 800 ohm, which with the coil's own loss gives R_int near 650 ohm
* and a loaded Q under 2
xr1    INTERSTAGE VDD VSS sky130_fd_pr__res_high_po w=2.85 l=5.9
.ends cg_stage
