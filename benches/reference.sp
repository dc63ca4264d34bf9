* ------------------------------------------------------------------------------
* reference.sp   off current and swing of nfet_01v8 W 2 L 0.15
* ------------------------------------------------------------------------------

* Reference device of Subthreshold and leakage (lesson E2.6), section Try it

* signoff drops this line and supplies its own models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The default gmin of 1e-12 S adds 1.8 pA at 1.8 V, over a hundred times the
* device's own off current at -40 C, so the deck lowers it before any analysis.
.options gmin=1e-18

XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
VDS d 0 1.8
VGS g 0 0

* signoff runs a bench only when it holds a cell of the library, so a filler
* with no devices stands in. signoff drops this copy for its own netlist.
Xfill 0 0 0 0 asterpad__fill_1
.subckt asterpad__fill_1 VGND VNB VPB VPWR
.ends asterpad__fill_1

.control
set num_threads=1

* Temperature of the run, read before the sweeps change it. signoff sets it
* with .temp, and plain ngspice runs at 27 C.
if $?temp
    set run_temp = $temp
else
    set run_temp = 27
end

* Off current and swing at each temperature. The -40 C sweep is the first
* analysis, so a gmin line that comes after it shows in the -40 C figure.
* Each analysis runs under a count of points, one above its sweep's own
* (ngspice interrupts a sweep at a count equal to its points), and prints
* what it reached for the run to compare.
option temp=-40
destroy all
delete all
stop after 502
dc VGS 0 1 0.002
let bound_points = length("v-sweep")
let bound_last = "v-sweep"[bound_points - 1]
echo "bound dc 502 501 1 $&bound_points $&bound_last $curplot"
let id = -i(VDS)
meas dc m40_ioff FIND id AT=0
meas dc m40_swing TRIG id VAL=1e-9 RISE=1 TARG id VAL=1e-8 RISE=1
let ioff_m40_pa = m40_ioff * 1e12
let swing_m40_mv = m40_swing * 1e3
print ioff_m40_pa swing_m40_mv

option temp=27
destroy all
delete all
stop after 502
dc VGS 0 1 0.002
let bound_points = length("v-sweep")
let bound_last = "v-sweep"[bound_points - 1]
echo "bound dc 502 501 1 $&bound_points $&bound_last $curplot"
let id = -i(VDS)
meas dc t27_ioff FIND id AT=0
meas dc t27_swing TRIG id VAL=1e-9 RISE=1 TARG id VAL=1e-8 RISE=1
let ioff_27_pa = t27_ioff * 1e12
let swing_27_mv = t27_swing * 1e3
print ioff_27_pa swing_27_mv

option temp=125
destroy all
delete all
stop after 502
dc VGS 0 1 0.002
let bound_points = length("v-sweep")
let bound_last = "v-sweep"[bound_points - 1]
echo "bound dc 502 501 1 $&bound_points $&bound_last $curplot"
let id = -i(VDS)
meas dc t125_ioff FIND id AT=0
meas dc t125_swing TRIG id VAL=1e-9 RISE=1 TARG id VAL=1e-8 RISE=1
let ioff_125_pa = t125_ioff * 1e12
let swing_125_mv = t125_swing * 1e3
print ioff_125_pa swing_125_mv

* Drain-induced barrier lowering, 27 C
option temp=27
alter VDS dc=0.1
destroy all
delete all
op
echo "bound op $curplot"
let ioff_vds01_pa = -i(VDS) * 1e12
print ioff_vds01_pa

* Off current at the run's own temperature
option temp=$run_temp
alter VDS dc=1.8
destroy all
delete all
op
echo "bound op $curplot"
let ioff_pa = -i(VDS) * 1e12
print ioff_pa
.endc

.end
