* ------------------------------------------------------------------------------
* asterpad__fill_2.spice   filler of 2 sites, rails and wells only
* ------------------------------------------------------------------------------

.subckt asterpad__fill_2 VGND VNB VPB VPWR
.ends asterpad__fill_2
