# case: IM3 at 1.62 V, -40 C on ss-hh listed as not yet met

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| im3 | ss-hh_1.62V_-40C | sch | 0000 | -36.66 | <= -40 | 2026-12-16 | bias current falls cold |

## Not built

| id | figure | issue |
|----|--------|-------|
