kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.4
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "core_r0_20f"
about = "Range 0 flag delay for a 20 fC strike of either polarity, with the extracted core"
figure = "strike.delay_ns"
max = 2
unit = "ns"
cell = "ringwell_core"
at = {rng = 0, qf = "20f", pol = [0, 1], hit = 1}
