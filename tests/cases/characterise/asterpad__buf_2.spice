* ------------------------------------------------------------------------------
* asterpad__buf_2.spice   buffer, X = A, output at twice the unit
* ------------------------------------------------------------------------------

.subckt asterpad__buf_2 A VGND VNB VPB VPWR X
* Input stage, the unit inverter
XMN1 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Output stage, two fingers of each device
XMN2 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMN3 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP2 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends asterpad__buf_2
