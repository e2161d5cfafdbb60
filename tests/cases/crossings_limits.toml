# two corners, four rows
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 70

[[spec]]
name   = "margin"
figure = "loop.pm_deg"   # phase margin
min    = 45
unit   = "deg"
about  = "Loop phase margin, # kept in the string"

[[spec]]
name    = "margin_typical"
figure  = "loop.pm_deg"
min     = 60
corners = ["tt"]

[[spec]]
name    = "gain_window"
figure  = "loop.gain_db"
min     = 40
max     = 60
unit    = "dB"
corners = ["tt", "ff_hot"]

[[spec]]
name    = "gain_stretch"
figure  = "loop.gain_db"
max     = 50
stretch = true
unit    = "dB"
