* ------------------------------------------------------------------------------
* asterpad__fill_8.spice   filler of 8 sites, rails and wells only
* ------------------------------------------------------------------------------

.subckt asterpad__fill_8 VGND VNB VPB VPWR
.ends asterpad__fill_8
