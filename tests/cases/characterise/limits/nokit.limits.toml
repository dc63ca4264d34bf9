# ------------------------------------------------------------------------------
# nokit.limits.toml   row-cell limits naming a kit not on this machine
# ------------------------------------------------------------------------------

kind = "cells"
kit  = "nokit"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
temp    = 25
vdd     = 3.30
params  = {vccd = 1.80}

[[corner]]
name    = "ss"
process = "ss"
temp    = 100
vdd     = 3.00
params  = {vccd = 1.60}

# ------------------------------------------------------------------------------
# Leakage reference
# ------------------------------------------------------------------------------

# The device leaks 12.8 fA here. The default gmin of 1e-12 S would add 1.8 pA
# at 1.8 V, so this row holds only where the run sets a small gmin.
[[spec]]
name    = "reference_ioff_cold"
figure  = "reference.ioff_pa"
max     = 0.1
unit    = "pA"
about   = "nfet_01v8 W 2 L 0.15 off current at VDS 1.8 V, gmin 1e-18"
at      = {temp = [-40]}
corners = ["tt"]
reason  = "the reference figures are published for the typical models only"

# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

# The thresholds move with VPWR, and the IE footer weakens at low LVPWR, so
# every pairing of the supply extremes is run.
[[spec]]
name   = "rx_vt_plus"
figure = "rx_thresholds.vt_plus"
max    = 2.00
unit   = "V"
about  = "rising threshold of asterpad__rx_1"
at     = {vdd = [3.00, 3.60], vccd = [1.60, 1.95]}

[[spec]]
name   = "rx_vt_minus"
figure = "rx_thresholds.vt_minus"
min    = 0.80
unit   = "V"
about  = "falling threshold of asterpad__rx_1"
at     = {vdd = [3.00, 3.60], vccd = [1.60, 1.95]}

[[spec]]
name   = "rx_hysteresis"
figure = "rx_thresholds.hysteresis"
min    = 0.20
unit   = "V"
at     = {vdd = [3.00, 3.60], vccd = [1.60, 1.95]}

[[spec]]
name    = "rx_sleep"
figure  = "rx_sleep.current_pa"
max     = 20
unit    = "pA"
about   = "all supplies, IE low, PAD at VPWR/2, gmin 1e-18"
at      = {temp = [27]}
corners = ["tt"]
reason  = "leakage budgets are set at the typical corner"

# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------

# The pull-downs are weakest against the cross-coupled pair at high VPWR, low
# LVPWR and cold, which neither corner alone reaches.
[[spec]]
name    = "lsup_delay"
figure  = "lsup_delay.delay_ns"
max     = 1.5
unit    = "ns"
about   = "A to X at 50 %, 20 fF, larger of both edges"
at      = {temp = [-40, 100], vdd = [3.00, 3.60], vccd = 1.60}
corners = ["ss"]
reason  = "the slow corner bounds the delay"
