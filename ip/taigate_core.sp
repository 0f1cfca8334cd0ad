* ----------------------------------------------------------------------------
* taigate_core.sp    Taigate drawn core: stages, bias tree, trim bank
* ----------------------------------------------------------------------------

.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
xcg    RFIN SOURCE INTERSTAGE BIAS_CG ENF VDD VSS1            cg_stage
xcs    INTERSTAGE TANK RFOUT BIAS_CS ENF VSS2                 cs_stage
xbias  IREF EN ENF SOURCE BIAS_CG BIAS_CS MID VDD VSS1        bias_tree
xtrim  TANK TRIM0 TRIM1 TRIM2 MID ENF VSS2                    trim_bank
.ends taigate_core
