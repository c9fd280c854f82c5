kind = "models"
kit = "sky130"

[models]
no_liberty = "the rows below judge the sensor"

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
name = "r0_pwell_20f"
about = "Range 0 flag delay, 20 fC on an NMOS drain"
figure = "strike.delay_ns"
max = 2
unit = "ns"
at = {rng = 0, qf = "20f", pol = 0, hit = [1, 6]}

[[spec]]
name = "r1_pwell_10f"
about = "Range 1 flags raised by 10 fC on an NMOS drain"
figure = "strike.flagged"
max = 0
at = {rng = 1, qf = "10f", pol = 0, hit = [1, 6]}

[[spec]]
name = "model_agreement"
about = "Model against transistors, range 0 flag delay at 50 fC"
figure = "model.delay_error_pct"
max = 20
unit = "%"

[[spec]]
name = "logic_bench"
about = "Failures of the self-checking logic bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a zero-delay RTL simulation"

[[spec]]
name = "flow_setup"
about = "Worst setup slack of the routed logic"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "r0_fast"
about = "Range 0 flag delay at 20 fC, either polarity"
figure = "strike.delay_ns"
max = 1
unit = "ns"
stretch = true
at = {rng = 0, qf = "20f", pol = [0, 1], hit = 1}
