# ------------------------------------------------------------------------------
# mag_to_gds.tcl   load a .mag, write its extracted netlist and GDS
# ------------------------------------------------------------------------------

# Extraction runs before the GDS is written, because in Magic 8.3 an extraction
# after "gds write" in the same session lost the nfet of the test cell
set cell $env(GEOMETRY_CELL)
load $cell
extract all
ext2spice lvs
ext2spice -o $cell.spice

gds write $cell.gds
quit -noprompt
