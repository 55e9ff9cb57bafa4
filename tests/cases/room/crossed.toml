include = "signoff/lane.toml"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.665
temp    = 0
params  = { rscale = 1.2, cscale = 1.2 }

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 0.665
temp    = 105
params  = { rscale = 0.8, cscale = 0.8 }

[[corner]]
name    = "ss_low_rc"
process = "ss"
vdd     = 0.665
temp    = 105
params  = { rscale = 0.8, cscale = 0.7 }
