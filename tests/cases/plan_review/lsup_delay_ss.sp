* lsup_delay_ss.sp
* ------------------------------------------------------------------------------
* lsup_delay_ss.sp   A to X delay at ss, with and without keeper
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------

* A = 1 pulls na down, the LVPWR complement of A pulls nb down, and X = !na.
.subckt lsup a x na nb vpwr lvpwr vgnd wn=4.0 wip=3.8 win=1.5
xinv_pu  ab  a   lvpwr lvpwr sky130_fd_pr__pfet_g5v0d10v5 w={wip} l=0.5
xinv_pd  ab  a   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={win} l=0.5
xpa      na  nb  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xpb      nb  na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
xna      na  a   vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wn}  l=0.5
xnb      nb  ab  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w={wn}  l=0.5
xout_pu  x   na  vpwr  vpwr  sky130_fd_pr__pfet_g5v0d10v5 w=1.9  l=0.5
xout_pd  x   na  vgnd  vgnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

vpwr   vpwr  0 3.6
vlvpwr lvpwr 0 1.6
va     a     0 pulse(0 1.6 1n 100p 100p 10n 20n)

xplan  a x_plan na_plan nb_plan vpwr lvpwr 0 lsup
cplan  x_plan 0 20f

xkeep  a x_keep na_keep nb_keep vpwr lvpwr 0 lsup
xk     na_keep 0 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
ckeep  x_keep 0 20f

* Probe sizing: pull-downs 2.0 and a unit LVPWR inverter
xprobe a x_probe na_probe nb_probe vpwr lvpwr 0 lsup wn=2.0 wip=1.9 win=0.75
cprobe x_probe 0 20f

* The temperature is set after reset, which would otherwise restore 27 C.
.control
set num_threads=1
foreach t 100 -40
  reset
  option temp=$t
  echo temp = $t
  tran 5p 22n
  foreach c plan keep probe
    meas tran {$c}_rise TRIG v(a) VAL=0.8 RISE=1 TARG v(x_$c) VAL=1.8 RISE=1
    meas tran {$c}_fall TRIG v(a) VAL=0.8 FALL=1 TARG v(x_$c) VAL=1.8 FALL=1
    meas tran {$c}_x_high find v(x_$c) at=10n
    meas tran {$c}_x_low  find v(x_$c) at=21n
  end
end
.endc
.end
