# Crossed corners

Written by hand for the results tests.

## Rows

| crossing | bench | row | figure | status | run folder |
|---|---|---|---|---|---|
| cold | vga_ac | vga_step_max | 1.306 | missed by 0.006 | build/crossed/cold/vga_ac |
| hot | levels | rlm_800 | 1.003 | met | build/crossed/hot/levels |

## Figures of vga_ac

| crossing | figure | value |
|---|---|---|
| cold | gain_range_db | 17.9 |
