# Crossings configuration for the table script's tests: one drawn cell, two crossings, three benches, four rows
kind = "models"
kit = "sky130"

# a drawn cell, as the column is drawn in the crossings configuration
[[cell]]
name = "column"
schematic = ["cells/column.spice"]
layout = "build/gds/column.gds"
parasitics = "c"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.62
temp = 105

[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.98
temp = -40

[[bench]]
name = "cell"
deck = "benches/cell.sp"

[[bench]]
name = "blk_wwl_driver"
deck = "benches/blocks/wwl_driver.sp"

[[bench]]
name = "blk_ref_ladder"
deck = "benches/blocks/ref_ladder.sp"

[[spec]]
name = "cell_window"
figure = "cell.window_mv"
min = 300
unit = "mV"
about = "window; limit: project row cell_window"

[[spec]]
name = "wwl_edge"
figure = "blk_wwl_driver.wwl_edge_ns"
max = 0.5
unit = "ns"
about = "edge; limit: the wwl_driver budget"

[[spec]]
name = "ladder_resistance"
figure = "blk_ref_ladder.r_total_kohm"
min = 150
max = 300
unit = "kOhm"
about = "ladder; limit: the ref_ladder budget"

[[spec]]
name = "decoder_errors"
figure = "blk_wwl_driver.errors"
max = 0
about = "errors; limit: one-hot"
