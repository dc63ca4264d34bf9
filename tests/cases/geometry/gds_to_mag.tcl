# ------------------------------------------------------------------------------
# gds_to_mag.tcl   read a GDS into Magic and save its cell as imported.mag
# ------------------------------------------------------------------------------

# Mask hints on, so that the drawn layers that Magic would not generate are
# saved as MASKHINTS properties
gds maskhints yes
gds read $env(GEOMETRY_GDS)
load $env(GEOMETRY_CELL)
save imported
quit -noprompt
