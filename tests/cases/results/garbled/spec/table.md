| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL from the ladder tap voltages through the tap switches (.op) | at most 0.5 | 6.652e-06 | LSB | fast_hot | 3.403e-06 | 6.652e-06 | met on the schematic |
| Residual comparator offset, input-referred, not trimmed, 40-run mismatch | at most 2 | 0.27046 | mV | typical, sigma of 40 samples | 0.27046 | 0.27046 | met on the schematic |
| Sample-and-hold OTA phase margin with the preamplifier as load | at least 55 | 48.355 | deg | fast_hot | 48.355 | 73.875 | missed on the schematic |
