# case: vos at typ is listed, but it passes (a stale row)

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| vos | typ | sch | 0000 | 25mV | \|x\| <= 20m | 2026-01-01 | planted for tests/check.test |

## Not built

| id | figure | issue |
|----|--------|-------|
