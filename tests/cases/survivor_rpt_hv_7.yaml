# ------------------------------------------------------------------
# survivor_rpt_hv_7.yaml  off-grid point of a random draw
# ------------------------------------------------------------------
# A random draw of off-grid points against direct ngspice runs (seed 421,
# 40 points an arc) found this point 7.2 % (2.38 ps) off the committed
# table: 35.64 ps interpolated against 33.26 ps from a direct run with a
# straight ramp and 0.2 ps steps. tests/test_steps.py compares the
# committed library with such a run at this point.
cells: cells/ci.yaml
library: prelay_hv
corner: tt_025C_3v30
cell: prelay_rpt_hv_7
related: A
table: rise_transition
slew_ns: 0.937
load_pf: 0.0006087
step_ps: 0.2
committed: liberty/prelay_hv__tt_025C_3v30.lib
limits: signoff/prelay_hv.limits.toml
