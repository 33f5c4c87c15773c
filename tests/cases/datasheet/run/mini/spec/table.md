| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a max row, met: worst 47.1 ps at ss | at most 50 | 47.1 | ps | ss | 31 | 47.1 | met on the schematic |
| a min row, missed: worst 95 MHz at ss | at least 100 | 95 | MHz | ss | 95 | 240 | missed on the schematic |
| a min row, met: worst 1.8 MHz at ss | at least 1 | 1.8 | MHz | ss | 1.8 | 3.1 | met on the schematic |
| a max row of mismatch samples at tt, missed: worst 12.5 ps in sample 2 | at most 10 | 12.5 | ps | tt sample 2 | 7.2 | 12.5 | missed on the schematic |
| a stretch row, met: worst 4 ps at tt | at most 5 | 4 | ps | tt | 2 | 4 | met on the schematic (stretch) |
