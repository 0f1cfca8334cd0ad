* Noise of a matched 3 dB pi pad
* ------------------------------------------------------------------------------
* pad3db_noise.sp
* 3 dB pi pad noise figure reference
* ------------------------------------------------------------------------------
.option num_threads=1
.temp 27

* noisy resistors at 290 K
.param dt290={16.85-27}

vsrc  src  0    dc 0 ac 1
rs    src  in   50        dtemp={dt290}
rp1   in   0    292.4022  dtemp={dt290}
rser  in   out  17.61479  dtemp={dt290}
rp2   out  0    292.4022  dtemp={dt290}
rl    out  0    50        noisy=0

.control
noise v(out) vsrc lin 5 2g 3g

* The noise run leaves the integrated-noise plot current, so the spectrum
* plot is selected by name.
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
