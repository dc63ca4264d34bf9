* ------------------------------------------------------------------------------
* model_corner_js.spice   nwell diode card whose js is a corner parameter
* ------------------------------------------------------------------------------

.subckt nokit_nwell_diode a c mult=1
+ area=1 perim=1

Dnokit_nwell_diode a c diodeint area = {area} pj = {perim}

.model diodeint d
+ level = 3
*
* saturation currents
*
+ js = {nokit_js*1e-18}
+ jsw = 3e-018
+ n = 1.1
+ eg = 1.2
+ xti = 4.0
+ tref = 30
+ bv = {12/nokit_factor}
.ends nokit_nwell_diode
