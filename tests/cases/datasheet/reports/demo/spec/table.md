| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest settled output over both load ranges | at least 1.164 | 1.1899 | V | ss_hot | 1.1899 | 1.2001 | met on the schematic |
| output change from 50 uA to 10 mA, high range | at most 20 | 0.595 | mV | ff_hot vdd=1.6 | 0.402 | 0.595 | met on the schematic |
| quiescent current, high range at 50 uA | at most 100 | 39.194 | uA | tt | 39.194 | 39.194 | met on the schematic (stretch) |
| model undershoot against the transistors | at most 15 |  | % |  |  |  | not measured |
| highest output during the rising load step | at most 1.236 | 1.2573 | V | ff_hot | 1.2005 | 1.2573 | missed on the schematic |
| undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input | at most 150 | 131.93 | mV | ss_cold vdd=1.6 | 131.93 | 131.93 | met on the schematic |
| undershoot, the other corners | at most 150 | 168.83 | mV | ss_hot vdd=1.6 | 146.5 | 168.83 | missed on the schematic |
