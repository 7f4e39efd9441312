# ---------------------------------------------------------------------------
# plots_config.toml : short configuration for the datasheet tools' tests
# ---------------------------------------------------------------------------
include = "tests/cases/plots_limits.toml"

[[bench]]
name    = "thresholds"
command = "python3 tools/thresholds.py"

[[spec]]
name      = "slice_offset"
figure    = "slice.trip_error_lsb"
max       = 0.09
unit      = "LSB"
samples   = 10
statistic = "sigma"
corners   = ["tt_27C_1v20"]
reason    = "the spread is set by mismatch"
about     = "slice trip point spread"

[[spec]]
name    = "threshold_nominal"
figure  = "thresholds.error_max"
min     = -0.05
max     = 0.05
unit    = "LSB"
corners = ["tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26"]
about   = "largest threshold error after trim with no mismatch"
