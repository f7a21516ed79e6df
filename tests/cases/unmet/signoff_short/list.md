# case: the list before a sign-off whose R+C matrix ran in the short form
# only (tests/check.test, unmet-write-short): the R+C row at slow is
# rewritten from that run (which finds ein100 failing at ff-hh 1.62 V 125 C
# instead); the chain rows as in signoff/list.md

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
