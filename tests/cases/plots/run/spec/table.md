| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at typical | at least 30 | 31.2 | dB | tt f_lo=2480000000.0 | 31.2 | 33.5 | met on the schematic |
| image rejection over the band | at least 25 | 28.4 | dB | ss_hot f_lo=2400000000.0 | 28.4 | 33.5 | met on the schematic |
| conversion gain over the band | at least -6 | -4.2 | dB | ss_hot f_lo=2400000000.0 | -4.2 | -3.1 | met on the schematic |
| quadrature phase error, mean +/- 3 sigma | at least -3, at most 3 | -2.5 | deg | tt f_lo=2440000000.0, 3sigma of 3 samples | -2.5 | 0.5 | met on the schematic |
| wake time | at most 200 | 6.2 | ns | ss_hot | 5 | 6.2 | met on the schematic |
| quadrature of the filter alone | at least -0.3, at most 0.3 | -0.159 | deg | ss_hot | -0.159 | 0.041 | met |
| model less transistors | at least -2, at most 2 | -1.1 | dB | tt, sample 2 | -1.1 | 0.8 | met on the schematic |
| quadrature phase error, mean +/- 3 sigma | at least -1.5, at most 1.5 | -2.5 | deg | tt f_lo=2440000000.0, 3sigma of 3 samples | -2.5 | 0.5 | missed on the schematic (stretch) |
