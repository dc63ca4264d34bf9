* ------------------------------------------------------------------------------
* asterpad__fill_4.spice   filler of 4 sites, rails and wells only
* ------------------------------------------------------------------------------

.subckt asterpad__fill_4 VGND VNB VPB VPWR
.ends asterpad__fill_4
