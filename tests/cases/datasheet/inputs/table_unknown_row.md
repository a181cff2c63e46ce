| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C | at least 330, at most 370 | 331.13 | mV | ff_hot temp=27 | 331.13 | 368.14 | met |
| open-loop gain | at least 60 | 61.9 | dB | tt | 61.9 | 64.2 | met |
