# ----------------------------------------------------------------------------
# limits.toml : limits of the results generator's test run
# ----------------------------------------------------------------------------
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.62
temp    = 0

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.98
temp    = 70

[[spec]]
name    = "march"
figure  = "march.bit_errors"
max     = 0
unit    = "bits"
about   = "March at every corner"

[[spec]]
name    = "tcq"
figure  = "access.tcq_ns"
max     = 3.5
unit    = "ns"
corners = ["ss"]
at      = { temp = [0, 70] }
about   = "Clock to data out, slow corner"

[[spec]]
name    = "dyn_margin_mismatch"
figure  = "dynmargin.margin_mv"
min     = 300
unit    = "mV"
corners = ["ff"]
samples = 6
about   = "Dynamic-node margin, every sample"

[[spec]]
name      = "write_margin_mean"
figure    = "wmargin.margin_mv"
min       = 150
unit      = "mV"
corners   = ["ss"]
samples   = 50
statistic = "mean"
about     = "Write margin, mean"

[[spec]]
name      = "write_margin_sigma"
figure    = "wmargin.margin_mv"
max       = 367.5
unit      = "mV"
corners   = ["ss"]
samples   = 50
statistic = "sigma"
about     = "Write margin, sigma"

[[goal]]
figure = "write_margin_4sigma_mv"
value  = "spec.write_margin_mean - 4 * spec.write_margin_sigma"
min    = 150

[[spec]]
name    = "wake"
figure  = "wake.wake_ns"
max     = 5
unit    = "ns"
stretch = true
about   = "Wake, stretch goal"

[[spec]]
name    = "model_tcq"
figure  = "model.tcq_error_pct"
max     = 10
unit    = "%"
about   = "Model against transistors"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "checks"
corners = ["tt"]
about   = "Self-checking bench"
