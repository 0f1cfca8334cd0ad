* ----------------------------------------------------------------------------
* coil_q10.sp    Lumped coil with Q of 10 at 2.44 GHz
* ----------------------------------------------------------------------------

* The series resistance is also the DC resistance, so the coil's IR drop
* and its thermal noise both appear in the benches.
.subckt coil_q10 PLUS MINUS ind=6n
L1 PLUS MID {ind}
R1 MID  MINUS {2*3.141592653589793*2.44e9*ind/10}
.ends coil_q10
