# case: a measured row naming a spec row that does not exist

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| nosuch | typ | sch | 0000 | 1 | <= 0 | 2026-12-16 | planted |

## Not built

| id | figure | issue |
|----|--------|-------|
