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

* The trim pins drive gates only, so they draw no current in any state.
.subckt trim_bank TANK TRIM0 TRIM1 TRIM2 MID VSS2

* bit 0
xu0a   TANK TRIM0 MID VSS2 trim_unit

* bit 1
xu1a   TANK TRIM1 MID VSS2 trim_unit
xu1b   TANK TRIM1 MID VSS2 trim_unit

* bit 2
xu2a   TANK TRIM2 MID VSS2 trim_unit
xu2b   TANK TRIM2 MID VSS2 trim_unit
xu2c   TANK TRIM2 MID VSS2 trim_unit
xu2d   TANK TRIM2 MID VSS2 trim_unit
.ends trim_bank
