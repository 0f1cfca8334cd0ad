* ----------------------------------------------------------------------------
* cs_stage.sp    Degenerated common-source stage with tuned load
* ----------------------------------------------------------------------------

.subckt cs_stage INTERSTAGE TANK RFOUT BIAS_CS VDD VSS

* coupling and gate bias
* 1 pF is large against the degenerated gate capacitance, and 20 kohm
* loads the 650 ohm interstage by about 3%
xcc    INTERSTAGE GATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xriso  BIAS_CS GATE VSS sky130_fd_pr__res_high_po w=0.69 l=41

* gain device
* 50 x 2.5 um at 2.5 mA, the current density of the M1 replica whose gate
* voltage it borrows
xm3    TANK GATE DEGEN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=125 nf=50
+      ad=18.125 as=18.85 pd=139.5 ps=145.08

* source degeneration
* five 550 ohm units in parallel give 110 ohm, so Gm is near 6.5 mS and the
* gate intercept rises well above the interstage swing
xrdeg1 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.18
xrdeg2 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.18
xrdeg3 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.18
xrdeg4 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.18
xrdeg5 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.18

* fixed tank capacitance
* sized last, so that tt picks code 3
xctank TANK VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75

* output divider
* C1 and C2 map the 50 ohm load to about 1.1 kohm across the tank
xc1    TANK  RFOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2    RFOUT VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output damping
* 2 kohm costs 0.2 dB in band. Below the band the divider alone would be
* lossless, so mu falls to 1 there without it.
xrout  RFOUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends cs_stage
