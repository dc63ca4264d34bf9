* rx_thresholds.sp
* ------------------------------------------------------------------------------
* rx_thresholds.sp   receiver thresholds, feedback drain on VGND or footer
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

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

vpwr   vpwr  0 3.3
vlvpwr lvpwr 0 1.8
vie    ie    0 1.8
vpad   pad   0 0

xplan  pad ie y_plan sb_plan f_plan 0      vpwr lvpwr 0 rx
xfix   pad ie y_fix  sb_fix  f_fix  f_fix  vpwr lvpwr 0 rx

* Each sweep starts from the previous point, so the two directions give the
* two thresholds.
.control
set num_threads=1
dc vpad 0 3.3 1m
meas dc plan_vt_plus when v(y_plan)=0.9 rise=1
meas dc fix_vt_plus  when v(y_fix)=0.9  rise=1
let plan_up = plan_vt_plus
let fix_up  = fix_vt_plus
dc vpad 3.3 0 -1m
meas dc plan_vt_minus when v(y_plan)=0.9 fall=1
meas dc fix_vt_minus  when v(y_fix)=0.9  fall=1
let plan_hysteresis = dc1.plan_up - plan_vt_minus
let fix_hysteresis  = dc1.fix_up  - fix_vt_minus
print plan_hysteresis fix_hysteresis
.endc
.end
