* Active two-port with unequal S12 and S21
* ------------------------------------------------------------------------------
* twoport_sp.sp
* Reference for the wrdata S-parameter layout
* ------------------------------------------------------------------------------
.option num_threads=1

vin   in   0    dc 0 ac 1 portnum 1 z0 50
rin   in   0    100
cfb   in   out  0.2p
gm    out  0    in 0 20m
rout  out  0    200
vout  out  0    dc 0 ac 0 portnum 2 z0 50

.control
sp lin 11 1g 3g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
