* The pair subcircuit is used but never defined
.subckt top A B C VSS
xp A B C VSS pair
.ends top
