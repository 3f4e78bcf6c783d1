| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step into 200.5 pF | at most 20 | 19.76 | ns | ss_hot | 17.32 | 19.76 | met |
