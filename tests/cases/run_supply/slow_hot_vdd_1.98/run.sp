* run at slow_hot, 1.98 V, 85 C
* hand-made test input in the form of the deck that signoff writes
.option seed=1
.temp 85
.param vdd=1.98
.include cells.spice
.param vdd=1.98
.end
