kind = "models"
kit  = "sky130"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = 0

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.62
temp    = 70
res     = "low"
cap     = "low"

[[bench]]
name = "loop"
deck = "bench/loop.spice"
