* ----------------------------------------------------------------------------
* cs_stage.sp    Degenerated common-source stage with tuned load
* ----------------------------------------------------------------------------

* VSS2 is the ground pin of this stage, the tank and the output. It takes
* every signal return and the bodies, which sit on their own substrate
* region, so the tank's currents stay off the CG stage's ground.
.subckt cs_stage INTERSTAGE TANK RFOUT BIAS_CS ENF VSS2

* coupling
* 1 pF is large against the degenerated gate capacitance
xcc    INTERSTAGE BIAS_CS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gain device
* 50 x 2.5 um at 3.5 mA. The current and the light degeneration keep
* its own noise low and leave M3 linear at the slow corners, where the CG
* gain in front of it is lower than before the pads.
xm3    CASC BIAS_CS DEGEN VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=125 nf=50
+      ad=18.125 as=18.85 pd=139.5 ps=145.08

* cascode
* It holds M3's drain still, so M3's gate-drain capacitance no longer
* couples the tank into the interstage, and it takes the tank swing
* above VDD off M3.
xm4    TANK CASG CASC VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=125 nf=50
+      ad=18.125 as=18.85 pd=139.5 ps=145.08

* cascode gate
* Held at ENF through 10 kohm and decoupled to VSS2, the ground of M3's
* degeneration, so that the gate moves with the stage it serves. M4's Cgd
* puts about 5% of the tank swing on it, which the 5% below EN leaves
* room for.
xrcasg ENF CASG VSS2 sky130_fd_pr__res_high_po w=0.69 l=20
xccasg CASG VSS2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* source degeneration
* Fourteen 620 ohm units in parallel give 44 ohm
xrdeg1  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg2  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg3  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg4  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg5  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg6  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg7  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg8  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg9  DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg10 DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg11 DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg12 DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg13 DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg14 DEGEN VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=1.5

* output divider
* C1 and C2 map the 50 ohm load onto the tank's own loss, with the S22
* minimum at 2.44 GHz when the trim centres the tank. With the pad, the
* wire and the divider on TANK there is no room left for a fixed tank
* capacitor, because the bank must still swing the whole tank by 13%.
xc1    TANK  RFOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2    RFOUT VSS2  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output damping
* 2 kohm costs 0.2 dB in band. Below the band the divider alone would be
* lossless, so mu falls to 1 there without it.
xrout  RFOUT VSS2 VSS2 sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends cs_stage
