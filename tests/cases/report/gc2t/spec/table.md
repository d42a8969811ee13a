| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| end of write until the stored level has moved by the allowed level loss; the worse of a stored 1 and 0 | at least 100 | 20000 | us | fs sample 2 | 20000 | 80000 | met |
| WWL edge (50 %) until SN has covered 90 % of its swing | at most 20 | 8.5 | ns | fs | 3.25 | 8.5 | met |
| RBL when reading a 0 minus RBL when reading a 1 \| at sense time | at least 200 |  | mV |  |  |  | not measured |
| retention_85c | at least 20 | 130.25 | us | fs temp=85 | 130.25 | 400 | met (stretch) |
