# case: a measured row with a cell missing, and one naming no spec row

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| im3 | typ | sch | 0000 | -36.66 | <= -40 | 2026-12-16 |

## Not built

| id | figure | issue |
|----|--------|-------|
