| Device | Role | W (um) | L (um) | nf | Current (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| M3 | cell, common drain | 4 | 0.15 | 20 | {current} | {gm} |
| M4 | cell, common gate | 4 | 0.15 | 20 | {current} | {gm} |

| Figure | Hand value |
|---|---|
| -G0 (mS) | {g0} |
