* ------------------------------------------------------------------------------
* asterpad__inv_1.spice   inverter without its pull-up, for a failed measure
* ------------------------------------------------------------------------------

* Y can fall but never rise, so the rising delay's measure fails
.subckt asterpad__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
RY Y VGND 1e15
.ends asterpad__inv_1
