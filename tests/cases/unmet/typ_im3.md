# case: IM3 at typ listed as not yet met at the four codes that fail it
# (tests/check.test runs it against a copy of spec/spec.md whose im3 limit
# is planted at -60 dBc; measured -49.78 dBc at 0000, the worst, since issue 20)

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| im3 | typ | sch | 0000,0001,0011,0111 | -49.78 | <= -60 | 2026-12-17 | planted limit for tests/check.test |

## Not built

| id | figure | issue |
|----|--------|-------|
