# ------------------------------------------------------------------------------
# gds_to_mag.tcl   a GDS read into Magic and saved as imported.mag
# ------------------------------------------------------------------------------

# Mask hints on, so that the drawn layers that Magic would not generate are
# saved as MASKHINTS properties
gds maskhints yes
gds read $env(GEOMETRY_GDS)
load $env(GEOMETRY_CELL)
save imported
quit -noprompt
