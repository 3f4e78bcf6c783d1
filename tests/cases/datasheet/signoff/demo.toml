# =============================================================================
# demo.toml : configuration of the datasheet test case
# =============================================================================

include = "signoff/demo.limits.toml"

[[cell]]
name = "chevlo_ea"
schematic = "ip/chevlo_ea.sp"
layout = "build/layout/chevlo_ea.gds"

[[cell]]
name = "chevlo_pass"
schematic = "ip/chevlo_pass.sp"

[[spec]]
name = "step_peak"
figure = "step.step_peak_v"
max = 1.236
unit = "V"
about = "highest output during the rising load step"

[[spec]]
name = "undershoot_corners"
figure = "step.undershoot_mv"
max = 150
unit = "mV"
about = "undershoot, the other corners"
corners = ["tt", "ss_hot", "ff_hot"]
at = {vdd = 1.6}
