* ------------------------------------------------------------------------------
* asterpad__tap_1.spice   well tap, ntap to VPWR and ptap to VGND
* ------------------------------------------------------------------------------

.subckt asterpad__tap_1 VGND VNB VPB VPWR
.ends asterpad__tap_1
