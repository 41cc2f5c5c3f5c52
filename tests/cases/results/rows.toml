[[spec]]
name   = "noise"
figure = "noise.vn_uvrms"
max    = 8
unit   = "uV"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 18
unit   = "dB"

[[spec]]
name   = "loop_formula"
figure = "loop.t0_error_db"
min    = -1
max    = 1

[[spec]]
name   = "snr"
figure = "model.snr_db"
min    = 22
unit   = "dB"

[[spec]]
name   = "seq_bench"
figure = "seq_tb.failures"
max    = 0

[[cell]]
name   = "loirx_rx"
layout = "build/layout/loirx_rx.gds"

[[bench]]
name = "noise"

[[bench]]
name = "ac"

[[bench]]
name = "loop"

[[bench]]
name = "model"

[[bench]]
name       = "seq_tb"
no_corners = "a logic simulation"
