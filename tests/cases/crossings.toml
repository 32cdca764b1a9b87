# Crossing corners
#
# Corners for make crossings alone: the res and cap crossings of the specification's
# ranges, which a signed corner cannot reach with --at. Kept out of signoff/ so that
# make test does not sign off against them.
include = "signoff/cuscycleadc.toml"
name = "crossings"

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
