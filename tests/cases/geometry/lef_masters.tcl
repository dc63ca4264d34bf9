# ------------------------------------------------------------------------------
# lef_masters.tcl   masters of technology, site and macro LEF
# ------------------------------------------------------------------------------

read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(MACRO_LEF)

foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set name [$master getName]
        puts "master $name [$master getWidth] [$master getHeight] [[$master getSite] getName]"
        foreach term [$master getMTerms] {
            puts "pin $name [$term getName] [$term getSigType] [$term getIoType]"
            foreach mpin [$term getMPins] {
                foreach box [$mpin getGeometry] {
                    puts "shape $name [$term getName] [[$box getTechLayer] getName]\
                        [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
                }
            }
        }
    }
}
