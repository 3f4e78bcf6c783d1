# =============================================================================
# demo_comp.toml : drawn cell of the datasheet test case
# =============================================================================

include = "signoff/demo_comp.limits.toml"

[[cell]]
name = "chevlo_comp"
schematic = "ip/chevlo_comp.sp"
layout = "build/layout/chevlo_comp.gds"

[[bench]]
name = "boost"
deck = "benches/boost.sp"

[[spec]]
name = "boost_delay"
figure = "boost.boost_delay_ns"
max = 20
unit = "ns"
about = "droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step into 200.5 pF"
cell = "chevlo_comp"
reason = "a late booster deepens the undershoot"
