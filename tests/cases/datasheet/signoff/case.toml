include = "signoff/case.limits.toml"

[[cell]]
name = "slicer_core"
layout = "build/layout/slicer_core.gds"

[[bench]]
name = "slice"
deck = "benches/slice.sp"

[[bench]]
name = "stability"
deck = "benches/mux.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "offset"
figure = "calib.offset_mv"
unit = "mV"
about = "Offset, reported"
samples = 2
stretch = true

[[spec]]
name = "bias"
figure = "slice.bias_v"
min = 0.5
max = 0.7
unit = "V"
about = "Bias window"
corners = ["slow"]
reason = "case"

[[spec]]
name = "model_error"
figure = "model.delay_error_pct"
max = 10
unit = "%"
about = "Model error"

[[bench]]
name = "calib"
deck = "benches/slice.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "case"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
about = "Logic bench failures"
corners = ["tt"]
reason = "case"
