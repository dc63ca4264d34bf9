* ------------------------------------------------------------------------------
* asterpad__tie_1.spice   tie cell, HI = 1 and LO = 0
* ------------------------------------------------------------------------------

* Each gate is driven by the other output, never by a rail
.subckt asterpad__tie_1 HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMN LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends asterpad__tie_1
