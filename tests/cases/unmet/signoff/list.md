# case: the list before a sign-off (tests/check.test, unmet-write-blocks):
# a chain row whose cause was written, a chain row the sign-off no longer
# finds failing, and an R+C row at slow that the R+C run no longer finds
# there (it finds ein100 failing at ff-hh 1.62 V 125 C instead)

## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| rx_idd | ff-ll_1.98V_125C | sch | 0000:000000 | 14.2mA | <= 12m | 2026-01-01 | written cause, kept |
| rx_s22 | tt_1.8V_27C | sch | 0000:000000 | -10 | <= -15 | 2026-01-01 | fixed since: dropped |
| ein100 | slow | rc | 1111 | 5.22pA/rtHz | <= 5p | 2026-01-01 | not found by the R+C run: dropped |

## Not built

| id | figure | issue |
|----|--------|-------|
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | 14 |
