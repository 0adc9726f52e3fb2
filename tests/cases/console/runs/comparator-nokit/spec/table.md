| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset, one sigma over 40 mismatch samples | at most 6 | 5.0776 | mV | ff_hot, sigma of 40 samples | 3.2013 | 5.0776 | met on the schematic |
| area | at most 1200 |  | um2 |  |  |  | not measured |
| held outputs read before each rising edge that differ from the decision before | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clock edge to decided output at 1 mV after 200 mV of the other sign, worse sign | no limit | 381.18 | ps | tt | 381.18 | 668.48 | measured on the schematic (stretch) |
