* lsup_lvpwr_fall.sp
* ------------------------------------------------------------------------------
* lsup_lvpwr_fall.sp   LVPWR falls while A is high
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

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* A is driven by core logic on LVPWR, so it falls with LVPWR.
vplan  vpwr_plan 0 3.3
vkeep  vpwr_keep 0 3.3
vlvpwr lvpwr     0 pwl(0 1.8 2u 1.8 12u 0)
va     a     lvpwr 0

xplan  a x_plan na_plan nb_plan vpwr_plan lvpwr 0 lsup
xkeep  a x_keep na_keep nb_keep vpwr_keep lvpwr 0 lsup_keep

.control
set num_threads=1
tran 10n 10m 0 10u
let vpwr_current_plan = -i(vplan)
let vpwr_current_keep = -i(vkeep)
meas tran plan_vpwr_current find vpwr_current_plan at=1u
meas tran keep_vpwr_current find vpwr_current_keep at=1u
meas tran keep_x_low when v(x_keep)=1.65 fall=1
meas tran keep_lvpwr_at_x_low find v(lvpwr) when v(x_keep)=1.65 fall=1
foreach t 1u 20u 1m 10m
  foreach c plan keep
    meas tran x_{$c}_$t  find v(x_$c)  at=$t
    meas tran na_{$c}_$t find v(na_$c) at=$t
    meas tran nb_{$c}_$t find v(nb_$c) at=$t
  end
end
.endc
.end
