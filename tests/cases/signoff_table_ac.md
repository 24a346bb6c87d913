| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 of the code nearest 1 MHz (phase -90 deg) | at least 0.85, at most 1.15 | 0.94977 | MHz | tt | 0.94977 | 0.94977 | met on the schematic |
| f0 at code 0 | at most 0.5 | 0.47928 | MHz | tt | 0.47928 | 0.47928 | met on the schematic |
| f0 at code 7 | at least 2 | 2.0882 | MHz | tt | 2.0882 | 2.0882 | met on the schematic |
| largest \|gain\| from source to output, 100 kHz to 10 MHz, at the 1 MHz code | at most 0.5 | 0.19006 | dB | tt | 0.19006 | 0.19006 | met on the schematic |
| stretch: flatness | at most 0.25 | 0.19006 | dB | tt | 0.19006 | 0.19006 | met on the schematic (stretch) |
| differential input-referred noise at 1 MHz, at the 1 MHz code | at most 90 | 102.56 | nV/rtHz | tt | 102.56 | 102.56 | missed on the schematic |
| stretch: input-referred noise | at most 60 | 102.56 | nV/rtHz | tt | 102.56 | 102.56 | missed on the schematic (stretch) |
