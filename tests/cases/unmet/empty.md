# case: an empty not-yet-met list

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|

## Not built

| id | figure | issue |
|----|--------|-------|
