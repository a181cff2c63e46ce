| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C | at least 330, at most 370 | 331.13 | mV | ff_hot temp=27 | 331.13 | 368.14 | met |
| VREF span from -40 C to 120 C | at most 12 | 1.2519 | mV | ss_cold | 1.13 | 1.2519 | met |
| VREF span for VDD from 2.7 V to 3.6 V | at most 5 | 0.8991 | mV | tt | 0.89628 | 0.8991 | met |
| supply current at VDD = 3.6 V | at most 30 | 15.81 | uA | ff_hot vdd=3.6 | 7.34 | 15.81 | met |
| PSRR of VREF at 1 MHz | at least 30 | 47.7 | dB | ff_hot | 47.7 | 49.5 | met (stretch) |
| bounding box of the block | at most 40000 | 1.0411e+05 | um2 | the bounding box of bandgap | 1.0411e+05 | 1.0411e+05 | missed (stretch) |
| sigma of VREF over mismatch samples at 27 C | at most 10 | 4.2309 | mV | tt temp=27, sigma of 6 samples | 4.2309 | 4.2309 | met (stretch) |
| overshoot of VB - VA after a current step into the gate line | at most 28 | 24.6 | % | ff_hot | 19.8 | 24.6 | met (stretch) |
