* rx_sleep_history.sp
* ------------------------------------------------------------------------------
* rx_sleep_history.sp   receiver supply current after IE falls with PAD high
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options gmin=1e-18 method=gear

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------

* The PMOS feedback drain is the port fbd, tied to VGND in the plan and to the
* footer top f in the fix. Y = NOR(sb, ieb) = PAD & IE.
.subckt rx pad ie y sb f fbd vpwr lvpwr vgnd
xp1   pm   pad  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=2.0  l=0.5
xp2   sb   pad  pm    vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=2.0  l=0.5
xp3   fbd  sb   pm    vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xn2   sb   pad  nm    vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.0  l=0.5
xn1   nm   pad  f     vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.0  l=0.5
xn3   vpwr sb   nm    vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
xnf   f    ie   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=4.0  l=0.5

xie_p ieb  ie   lvpwr lvpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.9  l=0.5
xie_n ieb  ie   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xy_p1 ym   ieb  lvpwr lvpwr sky130_fd_pr__pfet_g5v0d10v5 w=3.8  l=0.5
xy_p2 y    sb   ym    lvpwr sky130_fd_pr__pfet_g5v0d10v5 w=3.8  l=0.5
xy_n1 y    sb   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xy_n2 y    ieb  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* IE falls at 10 us with PAD at 3.3 V, then PAD falls at 1 V/s from 1 ms. At
* that rate the gate charging current is a few fA, so the current read on the
* ramp is the settled one.
vie    ie    0 pwl(0 1.8 10u 1.8 10.1u 0)
vpad   pad   0 pwl(0 3.3 1m 3.3 3.301 0 3.4 0)

vpwr_plan    vpwr_plan    0 3.3
vlvpwr_plan  lvpwr_plan   0 1.8
xplan        pad     ie y_plan     sb_plan     f_plan     0      vpwr_plan lvpwr_plan 0 rx

vpwr_fix     vpwr_fix     0 3.3
vlvpwr_fix   lvpwr_fix    0 1.8
xfix         pad     ie y_fix      sb_fix      f_fix      f_fix  vpwr_fix  lvpwr_fix  0 rx

* The row as written: IE low and PAD at VPWR/2 with no history
vpwr_row     vpwr_row     0 3.3
vlvpwr_row   lvpwr_row    0 1.8
vpad_row     pad_row      0 1.65
xrow         pad_row 0  y_row      sb_row      f_row      0      vpwr_row  lvpwr_row  0 rx

.control
set num_threads=1
op
let row_vpwr_current  = -i(vpwr_row)
let row_lvpwr_current = -i(vlvpwr_row)
let row_sb            = v(sb_row)
print row_vpwr_current row_lvpwr_current row_sb

tran 1u 3.4 0 1m
foreach c plan fix
  let vpwr_current_$c  = -i(vpwr_$c)
  let total_current_$c = -i(vpwr_$c) - i(vlvpwr_$c)
  meas tran {$c}_sb_ie_high      find v(sb_$c) at=9u
  meas tran {$c}_sb_ie_low       find v(sb_$c) at=0.9m
  meas tran {$c}_sb_pad_2v0      find v(sb_$c) when v(pad)=2.0
  meas tran {$c}_vpwr_pad_2v0    find vpwr_current_$c when v(pad)=2.0
  meas tran {$c}_pad_sb_rises    find v(pad) when v(sb_$c)=1.65 rise=1
  meas tran {$c}_vpwr_max        max vpwr_current_$c from=1m to=3.4
  meas tran {$c}_vpwr_max_time   max_at vpwr_current_$c from=1m to=3.4
  let time_at_max = {$c}_vpwr_max_time
  meas tran {$c}_pad_at_vpwr_max find v(pad) at=$&time_at_max
  meas tran {$c}_total_max       max total_current_$c from=1m to=3.4
  meas tran {$c}_y_max           max v(y_$c) from=1m to=3.4
end
.endc
.end
