# =============================================================================
# demo.limits.toml : locked rows of the datasheet test case
# =============================================================================

kind = "models"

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
