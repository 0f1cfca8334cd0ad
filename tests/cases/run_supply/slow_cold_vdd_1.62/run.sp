* run at slow_cold, 1.62 V, -40 C
* hand-made test input in the form of the deck that signoff writes
.option seed=1
.temp -40
.param vdd=1.62
.include cells.spice
.param vdd=1.62
.end
