# ------------------------------------------------------------------------------
# gds_to_mag.tcl   read a GDS into Magic and save its cell as imported.mag
# ------------------------------------------------------------------------------

gds read $env(GEOMETRY_GDS)
load $env(GEOMETRY_CELL)
save imported
quit -noprompt
