* ----------------------------------------------------------------------------
* taigate_core.sp    Taigate drawn core: stages, bias tree, trim bank
* ----------------------------------------------------------------------------

.subckt taigate_core RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS
xcg    RFIN SOURCE INTERSTAGE BIAS_CG VDD VSS          cg_stage
xcs    INTERSTAGE TANK RFOUT BIAS_CS VDD VSS           cs_stage
xbias  IREF BIAS_CG BIAS_CS VDD VSS                    bias_tree
xtrim  TANK TRIM0 TRIM1 TRIM2 VDD VSS                  trim_bank
.ends taigate_core
