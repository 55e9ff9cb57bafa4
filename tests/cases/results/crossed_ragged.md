# Crossed corners

## Rows

| crossing | bench | row | figure |
|---|---|---|---|
| cold | vga_ac | vga_step_max |
