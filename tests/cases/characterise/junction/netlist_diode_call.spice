* ------------------------------------------------------------------------------
* netlist_diode_call.spice   cell with a junction as a kit subcircuit call
* ------------------------------------------------------------------------------

.subckt nokit_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.5
X2 VNB VPB sky130_fd_pr__model__parasitic__diode_pd2nw area=6.3 perim=10.1
.ends nokit_inv
