# ============================================================================
# trim_design.toml
# Design-equation trim table for the tester tests
# ============================================================================
# The design-equation table as first committed: two real poles, the
# gain-stage pole at 16 kHz and the output pole scaled by K/8. The tests
# read this copy, so a simulated trim table can replace the committed one.
# The lower settings' edges are the schematic lp_ac edges at tt of the day
# the 10.28 kHz edge was taken.

source     = "design equations: gain-stage pole 16 kHz, output pole 15.73 kHz x K/8, edge 10.28 kHz at trim 0"
netlist    = "none, design equations"
lp         = 0
gain_code  = 0
low_hz     = 1000.0
high_hz    = 10000.0
pole_ratio = 1.01692       # gain-stage pole over output pole at trim 0

# One entry a trim code: the trim units K, the edge 3.01 dB below the gain
# at low_hz, and the gain at high_hz over the gain at low_hz.
codes      = [      -4,       -3,       -2,       -1,        0,        1,        2,        3]
units      = [       4,        5,        6,        7,        8,        9,       10,       11]
edge_hz    = [  6735.7,   7840.8,   8782.9,   9588.4,  10280.0,  10876.8,  11394.2,  11844.8]
ratio      = [ 0.52956,  0.59881,  0.65053,  0.68925,  0.71852,  0.74094,  0.75835,  0.77207]

# The lower settings at trim 0: the edge 3.01 dB below the gain at a
# tenth of the setting's nominal edge.
settings   = [       1,        2,        3]
nominal_hz = [  5000.0,   2500.0,   1250.0]
lp_edge_hz = [  4640.0,   2550.0,   1370.0]
