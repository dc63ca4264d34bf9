* ------------------------------------------------------------------------------
* model_missing.spice   diode file without the nwell diode
* ------------------------------------------------------------------------------

.subckt nokit_other_diode a c mult=1
+ area=1 perim=1

Dnokit_other_diode a c diodeint area = {area} pj = {perim}

.model diodeint d
+ level = 3
*
* saturation currents
*
+ js = 2e-018
+ jsw = 3e-018
+ n = 1.1
+ eg = 1.2
+ xti = 4.0
+ tref = 30
+ bv = {12/nokit_factor}
.ends nokit_other_diode
