# Crossing runs

# The configuration of make crossings alone, kept out of signoff/ so that make test
# never signs off against its corners. It adds the res and cap crossings, which --at
# cannot reach from a signed corner, and simulates the copier pairs as drawn.
include = "signoff/cuscycleadc.limits.toml"
name = "crossings"

[library]
cells = ["copier_n", "copier_p", "refsrc", "offsrc", "calsrc", "comparator"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "copier_n"
bench = "copier_n"
layout = "build/gds/copier_n.gds"
reason = "an analog current copier with no logic function; its bench holds it to the copy rows"

[[cell]]
name = "copier_p"
bench = "copier_p"
layout = "build/gds/copier_p.gds"
reason = "an analog current copier with no logic function; its bench holds it to the copy rows"

[[cell]]
name = "refsrc"
bench = "loop_refsrc"
reason = "a bias and reference source with no logic function; its loop bench holds it"

[[cell]]
name = "offsrc"
bench = "loop_offsrc"
reason = "an offset current source with no logic function; its loop bench holds it"

[[cell]]
name = "calsrc"
bench = "calsrc"
reason = "calibrated current cells with no logic function; their bench holds them to the held-current rows"

[[cell]]
name = "comparator"
bench = "threshold"
reason = "a strobed latch judged by its trip points in the threshold bench"

# Crossing corners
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

# Shortest bench of each block
[[bench]]
name = "copier_n"
deck = "benches/copier_n.sp"

[[bench]]
name = "copier_p"
deck = "benches/copier_p.sp"

[[bench]]
name = "loop_copier_n"
deck = "benches/loop_copier_n.sp"

[[bench]]
name = "loop_copier_p"
deck = "benches/loop_copier_p.sp"

[[bench]]
name = "loop_refsrc"
deck = "benches/loop_refsrc.sp"

[[bench]]
name = "loop_offsrc"
deck = "benches/loop_offsrc.sp"

[[bench]]
name = "loop_calsrc"
deck = "benches/loop_calsrc.sp"

[[bench]]
name = "sources"
deck = "benches/sources.sp"

[[bench]]
name = "calsrc"
deck = "benches/calsrc.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[bench]]
name = "edges"
deck = "benches/edges.sp"
post = "python3 scripts/edge_order.py"

[[bench]]
name = "cycle"
deck = "benches/cycle.sp"
