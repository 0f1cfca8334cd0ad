# ==============================================================================
# lef.tcl
# LEF abstract of the built core by Magic
# ==============================================================================

# Labels read from GDS are plain text until made ports, and only ports become
# LEF pins, each with all the metal of its net.
gds read build/layout/taigate_core.gds
load taigate_core
select top cell
port makeall
port VDD use power
port VSS1 use ground
port VSS2 use ground
lef write build/layout/taigate_core.lef
quit -noprompt
