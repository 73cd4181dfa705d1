kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "delay"
figure = "slice.delay_sum_ns"
max = 1.0
unit = "ns"
about = "Delay sum"
at = {vref = [0.55, 0.6]}

[[spec]]
name = "margin_deg"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
about = "Phase margin"
