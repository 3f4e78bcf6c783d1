# =============================================================================
# demo.limits.toml : locked rows of the datasheet test case
# =============================================================================

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.6
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 105

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.95
temp = 105

[[spec]]
name = "vout_low"
figure = "dc.vout_min_v"
min = 1.164
unit = "V"
about = "lowest settled output over both load ranges"

[[spec]]
name = "load_reg"
figure = "dc.load_reg_mv"
max = 20
unit = "mV"
about = "output change from 50 uA to 10 mA, high range"

[[spec]]
name = "iq_high"
figure = "dc.iq_high_ua"
max = 100
unit = "uA"
about = "quiescent current, high range at 50 uA"
stretch = true
corners = ["tt"]

[[spec]]
name = "model_undershoot"
figure = "model.undershoot_err_pct"
max = 15
unit = "%"
about = "model undershoot against the transistors"
corners = ["tt"]

[[spec]]
name = "undershoot"
figure = "step.undershoot_mv"
max = 150
unit = "mV"
about = "undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input"
corners = ["ss_cold"]
at = {vdd = 1.6}
