* ----------------------------------------------------------------------------
* cs_stage.sp    Degenerated common-source stage with tuned load
* ----------------------------------------------------------------------------

.subckt cs_stage INTERSTAGE TANK RFOUT BIAS_CS VDD VSS

* coupling
* 1 pF is large against the degenerated gate capacitance
xcc    INTERSTAGE BIAS_CS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gain device
* 50 x 2.5 um at 2.5 mA, the current density of the M1 replica whose gate
* voltage it borrows
xm3    CASC BIAS_CS DEGEN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=125 nf=50
+      ad=18.125 as=18.85 pd=139.5 ps=145.08

* cascode
* Gate at VDD. It holds M3's drain still, so M3's gate-drain capacitance
* no longer couples the tank into the interstage, and it takes the tank
* swing above VDD off M3.
xm4    TANK VDD CASC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=125 nf=50
+      ad=18.125 as=18.85 pd=139.5 ps=145.08

* source degeneration
* Five 620 ohm units in parallel give 125 ohm. The 0.31 V drop leaves M3
* 200 mV of saturation margin at slow_cold, and the lower stage gain keeps
* the tank swing at the input limit within M4's rating.
xrdeg1 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg2 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg3 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg4 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
xrdeg5 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.5

* fixed tank capacitance
* sized last, so that tt picks code 3
xctank TANK VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* output divider
* C1 and C2 map the 50 ohm load onto the tank's own loss, with the S22
* minimum at 2.44 GHz when the trim centres the tank
xc1    TANK  RFOUT sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc2    RFOUT VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output damping
* 2 kohm costs 0.2 dB in band. Below the band the divider alone would be
* lossless, so mu falls to 1 there without it.
xrout  RFOUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends cs_stage
