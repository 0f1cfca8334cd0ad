* ----------------------------------------------------------------------------
* core_wires.sp    Estimated wire capacitance on the core nets
* ----------------------------------------------------------------------------

* Ideal capacitors to VSS, sized from the planned routes (metal 3 and 4
* over substrate, about 0.1 fF/um with fringe). The RF nets carry the MIM
* and device connections, so they get the longest runs.
.subckt core_wires RFIN SOURCE INTERSTAGE TANK RFOUT IREF BIAS_CG BIAS_CAS BIAS_CS VSS
crfin       RFIN       VSS 10f
csource     SOURCE     VSS 15f
cinter      INTERSTAGE VSS 20f
ctank       TANK       VSS 25f
crfout      RFOUT      VSS 10f
ciref       IREF       VSS 5f
cbias_cg    BIAS_CG    VSS 5f
cbias_cas   BIAS_CAS   VSS 5f
cbias_cs    BIAS_CS    VSS 5f
.ends core_wires
