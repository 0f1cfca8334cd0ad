* ----------------------------------------------------------------------------
* trim_bank.sp    3-bit switched MIM bank across the output tank
* ----------------------------------------------------------------------------

* ============================================================================
* Switched unit
* ============================================================================

.subckt trim_unit TANK GATE MID VSS2

* unit capacitor
* about 38.8 fF, which with the off switch gives a 30 fF step
xcu    TANK SW sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25

* switch
* 8 x 3 um gives Q near 52 on at tt and keeps the off capacitance
* under 0.3 of the MIM
xmsw   SW GATEF VSS2 VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8
+      ad=3.48 as=4.35 pd=26.32 ps=32.9

* gate feed
* About 21 kohm lets the gate follow the drain through Cgd, so the off
* switch adds about 1.6 fF less to the unit.
xrgate GATE GATEF VSS2 sky130_fd_pr__res_high_po w=0.35 l=20

* drain keeper
* About 100 kohm to MID. The off drain then swings about MID, so it
* neither forward biases its junction nor puts more than the rating
* across the device at the input limit.
xrkeep SW MID VSS2 sky130_fd_pr__res_high_po w=0.35 l=100
.ends trim_unit

* ============================================================================
* Bank
* ============================================================================

.subckt trim_bank TANK TRIM0 TRIM1 TRIM2 MID ENF VSS2

* gate level
* An on switch carries its unit's RF current, and the TANK bond wire
* puts the tank current's flux on the trim wires beside it, so a gate at
* the full pin level would ride both ripples above the 1.98 V rating.
* Each bit's gates sit 3% below the pin, behind 3 kohm. The 100 kohm
* half returns through a switch that ENF opens in power-down, so a high
* trim pin draws 19 uA only while the part is on.
xrtop0 TRIM0 GATE0 VSS2 sky130_fd_pr__res_high_po w=0.35 l=2
xrbot0 GATE0 LOW0  VSS2 sky130_fd_pr__res_high_po w=0.35 l=100
xmcut0 LOW0  ENF   VSS2 VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtop1 TRIM1 GATE1 VSS2 sky130_fd_pr__res_high_po w=0.35 l=2
xrbot1 GATE1 LOW1  VSS2 sky130_fd_pr__res_high_po w=0.35 l=100
xmcut1 LOW1  ENF   VSS2 VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtop2 TRIM2 GATE2 VSS2 sky130_fd_pr__res_high_po w=0.35 l=2
xrbot2 GATE2 LOW2  VSS2 sky130_fd_pr__res_high_po w=0.35 l=100
xmcut2 LOW2  ENF   VSS2 VSS2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xu0a   TANK GATE0 MID VSS2 trim_unit

* bit 1
xu1a   TANK GATE1 MID VSS2 trim_unit
xu1b   TANK GATE1 MID VSS2 trim_unit

* bit 2
xu2a   TANK GATE2 MID VSS2 trim_unit
xu2b   TANK GATE2 MID VSS2 trim_unit
xu2c   TANK GATE2 MID VSS2 trim_unit
xu2d   TANK GATE2 MID VSS2 trim_unit
.ends trim_bank
