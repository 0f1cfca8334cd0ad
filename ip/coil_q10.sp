* ----------------------------------------------------------------------------
* coil_q10.sp    Board coil with Q of 10 at 2.44 GHz
* ----------------------------------------------------------------------------

* rdc < 0 puts the whole loss in series, so it is also the DC resistance
* (15.3 ohm for 10 nH). A real coil has far less DC resistance, so with
* rdc >= 0 the rest of the loss moves into a resistor across the inductor,
* which grows with frequency as skin and proximity loss does. Both forms
* have exactly the same impedance and noise at 2.44 GHz.
.subckt coil_q10 PLUS MINUS ind=6n rdc=-1
.param omega = {2*3.141592653589793*2.44e9}
.param rac   = {omega*ind/10}
.param rser  = {rdc < 0 ? rac : rdc}
.param ratio = {(rac - rser)/(omega*ind)}
.param lpar  = {ind*(1 + ratio*ratio)}
.param rpar  = {ratio > 1e-9 ? omega*lpar/ratio : 1e12}
R1 PLUS  MID   {rser}
L1 MID   MINUS {lpar}
R2 MID   MINUS {rpar}
.ends coil_q10
