* ------------------------------------------------------------------------------
* asterpad__fill_1.spice   filler of 1 site, rails and wells only
* ------------------------------------------------------------------------------

.subckt asterpad__fill_1 VGND VNB VPB VPWR
.ends asterpad__fill_1
