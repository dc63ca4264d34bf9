* lsup_powerup.sp
* ------------------------------------------------------------------------------
* lsup_powerup.sp   VPWR ramps with LVPWR at 0, unequal pull-downs
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.options gmin=1e-18 method=gear

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------

* A = 1 pulls na down, the LVPWR complement of A pulls nb down, and X = !na.
.subckt lsup a x na nb vpwr lvpwr vgnd wa=4.0 wb=4.0
xinv_pu  ab  a   lvpwr lvpwr sky130_fd_pr__pfet_g5v0d10v5 w=3.8  l=0.5
xinv_pd  ab  a   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5
xpa      na  nb  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xpb      nb  na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xna      na  a   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wa} l=0.5
xnb      nb  ab  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wb} l=0.5
xout_pu  x   na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.9  l=0.5
xout_pd  x   na  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends

* Keeper on na, always on and long so that it wins only against leakage
.subckt lsup_keep a x na nb vpwr lvpwr vgnd wa=4.0 wb=4.0
xlatch   a   x   na    nb    vpwr lvpwr vgnd lsup wa={wa} wb={wb}
xkeep    na  vgnd vpwr vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
.ends

* Both pull-down gates on VGND and an inverter on each node, so that only the
* pull-down widths differ
.subckt lsup_even x na nb vpwr vgnd wa=4.0 wb=4.0
xpa      na  nb  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xpb      nb  na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xna      na  vgnd vgnd vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wa} l=0.5
xnb      nb  vgnd vgnd vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wb} l=0.5
xout_pu  x   na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.9  l=0.5
xout_pd  x   na  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xdum_pu  xd  nb  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.9  l=0.5
xdum_pd  xd  nb  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* The na pull-down is 10 % wider (na10) or twice as wide (na2x), or the nb
* pull-down is 10 % wider (nb10). A wider pull-down on na leaks na towards 0,
* which reads as X = 1. The even latch has no other asymmetry, and keven is
* the even latch with the keeper.
vpwr   vpwr  0 pwl(0 0 {ramp} 3.6)
vlvpwr lvpwr 0 0
.param ramp=10u

xplan_na10  0 x_plan_na10 na_plan_na10 nb_plan_na10 vpwr lvpwr 0 lsup      wa=4.4
xplan_nb10  0 x_plan_nb10 na_plan_nb10 nb_plan_nb10 vpwr lvpwr 0 lsup      wb=4.4
xplan_na2x  0 x_plan_na2x na_plan_na2x nb_plan_na2x vpwr lvpwr 0 lsup      wa=8.0
xeven_na10    x_even_na10 na_even_na10 nb_even_na10 vpwr 0 lsup_even wa=4.4
xkeven_na10   x_keven_na10 na_keven_na10 nb_keven_na10 vpwr 0 lsup_even wa=4.4
xkeven_keep   na_keven_na10 0 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xkeep_na10  0 x_keep_na10 na_keep_na10 nb_keep_na10 vpwr lvpwr 0 lsup_keep wa=4.4
xkeep_na2x  0 x_keep_na2x na_keep_na2x nb_keep_na2x vpwr lvpwr 0 lsup_keep wa=8.0

.control
set num_threads=1
foreach r 10u 1m
  alterparam ramp=$r
  reset
  echo ramp = $r
  tran 10n 20m 0 20u
  foreach c plan_na10 plan_nb10 plan_na2x even_na10 keven_na10 keep_na10 keep_na2x
    foreach t 10u 100u 1m 5m 20m
      meas tran x_{$c}_$t  find v(x_$c)  at=$t
      meas tran na_{$c}_$t find v(na_$c) at=$t
      meas tran nb_{$c}_$t find v(nb_$c) at=$t
    end
    meas tran x_{$c}_max max v(x_$c) from=$r to=20m
  end
end
.endc
.end
