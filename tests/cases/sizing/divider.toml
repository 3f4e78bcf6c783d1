# ============================================================================
# divider.toml : one res_high_po unit length sized for 4 uA
# ============================================================================
# The window on the divider current is narrower than the resistor's spread
# over the corners, so no length meets it everywhere. The optimum is the
# length whose worst shortfalls at the high and low corners are equal.

name          = "divider"
p             = 8
width         = 0.01
centre_points = 3
workers       = 2
max_batches   = 10
cells         = ["divider_cell.sp"]

# --- Factors -------------------------------------------------------------------

[[factor]]
name      = "unit_l"
file      = "divider_cell.sp"
subckt    = "test_div"
instance  = "xrt1"
parameter = "l"
low       = 30
high      = 80
ties      = ["xrt2", "xrt3", "xrt4", "xrt5", "xrt6",
             "xrb1", "xrb2", "xrb3", "xrb4", "xrb5", "xrb6"]

# --- Benches -------------------------------------------------------------------

[[bench]]
name      = "div"
deck      = "divider_bench.sp"
figures   = ["idiv_ua", "fb_ratio"]
cpu_limit = 60

# --- Corners -------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.6
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.95
temp    = 105
res     = "low"
cap     = "low"

# --- Limits --------------------------------------------------------------------

[limits]
idiv_ua  = { min = 3.95, max = 4.05 }
fb_ratio = { min = 0.499, max = 0.501 }
