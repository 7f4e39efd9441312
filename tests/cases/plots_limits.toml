# ---------------------------------------------------------------------------
# plots_limits.toml : short limits file for the datasheet tools' tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_27C_1v20"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_n40C_1v14"
process = "ss"
vdd     = 1.14
temp    = -40

[[corner]]
name    = "ff_85C_1v26"
process = "ff"
vdd     = 1.26
temp    = 85

[[spec]]
name   = "pattern_corners"
figure = "pattern.codes_right"
min    = 64
max    = 64
at     = {fclk = 20e6}
about  = "pattern codes right, 20 MS/s"

[[spec]]
name      = "threshold1"
figure    = "thresholds.error1"
min       = -0.5
max       = 0.5
unit      = "LSB"
samples   = 3
statistic = "3sigma"
corners   = ["tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26"]
about     = "threshold 1 error after trim, mean +/- 3 sigma"

[[spec]]
name    = "resolve"
figure  = "resolve.time_ns"
max     = 8
unit    = "ns"
corners = ["ss_n40C_1v14"]
reason  = "the specification states this row at the slow corner"
about   = "0.1 LSB overdrive resolved"

[[spec]]
name   = "model_thresholds"
figure = "model.threshold_gap"
max    = 0.1
unit   = "LSB"
about  = "largest gap between model and transistor thresholds"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt_27C_1v20"]
reason  = "RTL simulation has no process corner"
about   = "self-checking trim bench, failed checks"

[[spec]]
name    = "flow_period"
figure  = "flow.period_ns"
max     = 10
unit    = "ns"
corners = ["tt_27C_1v20"]
reason  = "the flow times both Liberty corners in one run"
about   = "clock period closed by the flow"

[[spec]]
name      = "threshold1_stretch"
figure    = "thresholds.error1"
min       = -0.35
max       = 0.35
unit      = "LSB"
samples   = 3
statistic = "3sigma"
corners   = ["tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26"]
stretch   = true
