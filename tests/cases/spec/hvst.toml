include = "limits.toml"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[bench]]
name = "hold_k"
command = "build/venv/bin/python -m hvst.hold"
cell = "hvst_gm9_1"
no_corners = "it sets its own conditions"

[[spec]]
name = "c2_switch"
figure = "switch.c2_switch_ns"
max = 20
unit = "ns"
at = {temp = [-40, 125]}

[[spec]]
name = "gm9_hold_k"
figure = "hold_k.gm9_hold_k_pct"
max = 10
unit = "%"
