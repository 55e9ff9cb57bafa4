[[corner]]
name    = "cold"
process = "ss"
vdd     = 0.665
temp    = 0
params  = { rscale = 1.2, cscale = 0.8 }

[[corner]]
name    = "hot"
process = "ff"
vdd     = 0.735
temp    = 105
params  = { rscale = 0.8 }
