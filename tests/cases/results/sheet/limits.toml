# ----------------------------------------------------------------------------
# limits.toml : limits of the datasheet tables' test run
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
name    = "march_mismatch"
figure  = "march.bit_errors"
max     = 0
unit    = "bits"
corners = ["ff"]
samples = 2
about   = "March with mismatch"

[[spec]]
name    = "tcq"
figure  = "access.tcq_ns"
max     = 3.5
unit    = "ns"
corners = ["ss"]
at      = { temp = [0, 70] }
about   = "Clock to data out, slow corner"

[[spec]]
name    = "outputs_kept"
figure  = "access.hold_ns"
min     = 0.1
unit    = "ns"
corners = ["ss", "ff"]
at      = { temp = [0, 70] }
about   = "Output hold, slow and fast corners"

[[spec]]
name    = "standby"
figure  = "standby.idd_na"
max     = 1000
unit    = "nA"
corners = ["ff"]
about   = "Standby current"

[[spec]]
name    = "standby_retention"
figure  = "standby.retention_errors"
max     = 0
unit    = "bits"
corners = ["ff"]
about   = "Bits lost through standby"

[[spec]]
name    = "wake"
figure  = "wake.wake_ns"
max     = 5
unit    = "ns"
stretch = true
about   = "Wake, stretch goal"

[[spec]]
name    = "power"
figure  = "power.power_mw"
max     = 2.5
unit    = "mW"
corners = ["tt"]
about   = "Supply power"

[[spec]]
name    = "model_tcq"
figure  = "model.tcq_error_pct"
max     = 10
unit    = "%"
about   = "Model against transistors"
