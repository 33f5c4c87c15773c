# A small limits file for tests/test_datasheet.py (written for the test; no run made it).
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -20

[[spec]]
name = "delay"
figure = "blk.delay_ps"
max = 50
unit = "ps"
about = "a max row, met: worst 47.1 ps at ss"

[[spec]]
name = "fmin"
figure = "model.fmin_mhz"
min = 100
unit = "MHz"
about = "a min row, missed: worst 95 MHz at ss"

[[spec]]
name = "bw"
figure = "model.bw_mhz"
min = 1.0
unit = "MHz"
about = "a min row, met: worst 1.8 MHz at ss"

[[spec]]
name = "spread"
figure = "blk.spread_ps"
max = 10
unit = "ps"
samples = 3
about = "a max row of mismatch samples at tt, missed: worst 12.5 ps in sample 2"

[[spec]]
name = "fast"
figure = "blk.fast_ps"
max = 5
unit = "ps"
stretch = true
about = "a stretch row, met: worst 4 ps at tt"
