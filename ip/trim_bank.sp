* ----------------------------------------------------------------------------
* trim_bank.sp    3-bit switched MIM bank across the output tank
* ----------------------------------------------------------------------------

* ============================================================================
* Switched unit
* ============================================================================

.subckt trim_unit TANK GATE MID VSS

* unit capacitor
* about 38.8 fF, which with the off switch gives a 30 fF step
xcu    TANK SW sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25

* switch
* 8 x 3 um gives Q near 52 on at tt and keeps the off capacitance
* under 0.3 of the MIM
xmsw   SW GATEF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8
+      ad=3.48 as=4.35 pd=26.32 ps=32.9

* gate feed
* About 21 kohm lets the gate follow the drain through Cgd, so the off
* switch adds about 1.6 fF less to the unit.
xrgate GATE GATEF VSS sky130_fd_pr__res_high_po w=0.35 l=20

* drain keeper
* About 100 kohm to mid-supply. The off drain then swings about VDD/2,
* so it neither forward biases its junction nor puts more than the rating
* across the device at the input limit. A higher value would cut the DC
* current with the switch on, but its poly capacitance would load SW.
xrkeep SW MID VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends trim_unit

* ============================================================================
* Bank
* ============================================================================

.subckt trim_bank TANK TRIM0 TRIM1 TRIM2 VDD VSS

* mid-supply
* Two 10 kohm halves. Their 5 kohm source holds MID within 0.2 V of VDD/2
* with six keepers drawing into on switches.
xrmidp VDD MID VSS sky130_fd_pr__res_high_po w=0.69 l=19
xrmidn MID VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19

* gate level
* An on switch carries the unit's RF current, so its drain ripples by a
* few mV. Each bit's gates sit 3% below its pin, so that ripple never puts
* more than VDD across the switch.
xrtop0 TRIM0 GATE0 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xrbot0 GATE0 VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop1 TRIM1 GATE1 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xrbot1 GATE1 VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrtop2 TRIM2 GATE2 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xrbot2 GATE2 VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=100

* bit 0
xu0a   TANK GATE0 MID VSS trim_unit

* bit 1
xu1a   TANK GATE1 MID VSS trim_unit
xu1b   TANK GATE1 MID VSS trim_unit

* bit 2
xu2a   TANK GATE2 MID VSS trim_unit
xu2b   TANK GATE2 MID VSS trim_unit
xu2c   TANK GATE2 MID VSS trim_unit
xu2d   TANK GATE2 MID VSS trim_unit
.ends trim_bank
