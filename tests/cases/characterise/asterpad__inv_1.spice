* ------------------------------------------------------------------------------
* asterpad__inv_1.spice   hand inverter for the characteriser's tests
* ------------------------------------------------------------------------------

* Unit sizes of the revised row template, N 0.6/0.5 and P 1.5/0.5, with no wiring
.subckt asterpad__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends asterpad__inv_1
