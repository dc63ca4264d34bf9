* ------------------------------------------------------------------------------
* asterpad__dff_1.spice   positive-edge D flip-flop, Q = D on the rising CLK edge
* ------------------------------------------------------------------------------

.subckt asterpad__dff_1 CLK D Q VGND VNB VPB VPWR
* Clock inverters: clock_bar follows !CLK, clock follows CLK
XMN1 clock_bar CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP1 clock_bar CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 clock clock_bar VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP2 clock clock_bar VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Data inverter: D drives no transmission gate
XMN3 data_bar D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP3 data_bar D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Master: input gate open while CLK is low, feedback gate while it is high
XMN4 data_bar clock_bar master VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5
XMP4 data_bar clock master VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN5 master_bar master VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP5 master_bar master VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN6 master_back master_bar VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP6 master_back master_bar VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMN7 master_back clock master VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP7 master_back clock_bar master VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5

* Slave: input gate open while CLK is high, feedback gate while it is low
XMN8 master_bar clock slave VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5
XMP8 master_bar clock_bar slave VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN9 slave_bar slave VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP9 slave_bar slave VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN10 slave_back slave_bar VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP10 slave_back slave_bar VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMN11 slave_back clock_bar slave VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP11 slave_back clock slave VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5

* Output inverter, from slave_bar so that Q follows D
XMN12 Q slave_bar VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP12 Q slave_bar VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends asterpad__dff_1
