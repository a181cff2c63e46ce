| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C | at least 330, at most 370 | 331.13 | mV | ff_hot temp=27 | 331.13 | 368.14 | met |
| least PSRR of VREF from 1 Hz to 10 kHz | at least 50 | inf | dB | ff_hot | 59.5 | 62.4 | met |
