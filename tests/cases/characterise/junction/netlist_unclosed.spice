* ------------------------------------------------------------------------------
* netlist_unclosed.spice   cell cut before .ends
* ------------------------------------------------------------------------------

.subckt nokit_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
