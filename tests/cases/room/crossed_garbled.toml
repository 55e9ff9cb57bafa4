[[corner]
name    = "ss_cold"
