[[corner]]
name    = "ss_cold"
process = "ss"
temp    = 0
params  = { rscale = 1.2, cscale = 1.2 }
