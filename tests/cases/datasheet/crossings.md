<!-- made-up crossing study for the datasheet's tests -->

# Crossing study

## Common return inductance

| Corner | Row | Limit | Without | 40 pH | 60 pH | 80 pH |
| --- | --- | --- | --- | --- | --- | --- |
| typical | state_error | at most 1.5 dB | 0.800 (code 31, 0.50 GHz, +0.800 dB) | 1.100 (code 30, 2.50 GHz, +1.100 dB) | 1.400 (code 28, 2.50 GHz, +1.400 dB) | 1.600 (code 28, 2.50 GHz, +1.600 dB), missed |
| typical | input_return_loss | at least 10 dB | 11.100 (code 0, 2.50 GHz) | 11.000 (code 0, 2.50 GHz) | 10.900 (code 0, 2.50 GHz) | 10.800 (code 0, 2.50 GHz) |
| slow_hot | state_error | at most 1.5 dB | 0.400 (code 29, 2.50 GHz, -0.400 dB) | 0.700 (code 30, 2.50 GHz, +0.700 dB) | 1.200 (code 28, 2.50 GHz, +1.200 dB) | 1.450 (code 28, 2.50 GHz, +1.450 dB) |

## Run

Made by `make crossings JOBS=2` on commit 0123456789abcdef0123456789abcdef01234567, in 5 min 0 s of wall time.
