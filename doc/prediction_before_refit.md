<!-- Written at commit 889e1cc by checks/prediction.py --extracted on build/prediction/prediction_drawn.tsv and build/prediction_extracted/spec/sparam/typical as make prediction left them; kept as it was, and make puts it into doc/sizing.md -->
## Prediction against the extracted block, before the refit

The tool's typical prediction of the drawn block, with the design's layout factors, stage and pad wiring, extraction allowance and vss return, beside the sparam bench on the block extracted with parasitics "rc" at typical (make prediction at commit 889e1cc, the sparam bench by signoff sim at typical on the block extracted from build/gds/step_attenuator.gds, drawn from the sizing of commit d8c9c21 with an extraction allowance of 0.02 pF and no vss return), at 0.5, 1.5 and 2.5 GHz. Each figure is its worst over the three frequencies, and the state error of every code is held on its own.

| Figure | Tool | Extracted | Worst difference | At | Limit |
| --- | --- | --- | --- | --- | --- |
| insertion loss | 3.736 dB | 3.829 dB | +0.094 dB | 2.5 GHz | 0.15 dB |
| input return loss | 9.734 dB | 9.582 dB | -0.152 dB | 2.5 GHz | 1.0 dB |
| output return loss | 9.742 dB | 9.626 dB | -0.146 dB | 0.5 GHz | 1.0 dB |
| state error | 0.909 dB | 4.752 dB | -4.781 dB | 2.5 GHz, code 31 | 0.2 dB |
| phase spread | 20.560 deg | 20.236 deg | -0.324 deg | 2.5 GHz | 2.0 deg |

69 held figures miss their limit:

- state error code 9 at 0.5 GHz: tool 0.478, extracted 0.264, difference -0.214 against 0.2
- state error code 10 at 0.5 GHz: tool 0.221, extracted -0.041, difference -0.262 against 0.2
- state error code 11 at 0.5 GHz: tool 0.319, extracted -0.039, difference -0.358 against 0.2
- state error code 12 at 0.5 GHz: tool 0.682, extracted 0.304, difference -0.378 against 0.2
- state error code 13 at 0.5 GHz: tool 0.725, extracted 0.238, difference -0.487 against 0.2
- state error code 14 at 0.5 GHz: tool 0.517, extracted -0.066, difference -0.584 against 0.2
- state error code 15 at 0.5 GHz: tool 0.558, extracted -0.177, difference -0.735 against 0.2
- state error code 16 at 0.5 GHz: tool 0.430, extracted -0.208, difference -0.638 against 0.2
- state error code 17 at 0.5 GHz: tool 0.509, extracted -0.301, difference -0.810 against 0.2
- state error code 18 at 0.5 GHz: tool 0.302, extracted -0.641, difference -0.943 against 0.2
- state error code 19 at 0.5 GHz: tool 0.380, extracted -0.799, difference -1.180 against 0.2
- state error code 20 at 0.5 GHz: tool 0.688, extracted -0.501, difference -1.189 against 0.2
- state error code 21 at 0.5 GHz: tool 0.722, extracted -0.721, difference -1.443 against 0.2
- state error code 22 at 0.5 GHz: tool 0.559, extracted -1.129, difference -1.687 against 0.2
- state error code 23 at 0.5 GHz: tool 0.592, extracted -1.433, difference -2.024 against 0.2
- state error code 24 at 0.5 GHz: tool 0.620, extracted -1.262, difference -1.882 against 0.2
- state error code 25 at 0.5 GHz: tool 0.698, extracted -1.597, difference -2.295 against 0.2
- state error code 26 at 0.5 GHz: tool 0.448, extracted -2.083, difference -2.531 against 0.2
- state error code 27 at 0.5 GHz: tool 0.526, extracted -2.528, difference -3.055 against 0.2
- state error code 28 at 0.5 GHz: tool 0.876, extracted -2.264, difference -3.139 against 0.2
- state error code 29 at 0.5 GHz: tool 0.909, extracted -2.778, difference -3.687 against 0.2
- state error code 30 at 0.5 GHz: tool 0.704, extracted -3.397, difference -4.101 against 0.2
- state error code 31 at 0.5 GHz: tool 0.737, extracted -4.032, difference -4.769 against 0.2
- state error code 9 at 1.5 GHz: tool 0.347, extracted 0.119, difference -0.228 against 0.2
- state error code 10 at 1.5 GHz: tool 0.096, extracted -0.180, difference -0.276 against 0.2
- state error code 11 at 1.5 GHz: tool 0.174, extracted -0.199, difference -0.373 against 0.2
- state error code 12 at 1.5 GHz: tool 0.532, extracted 0.140, difference -0.392 against 0.2
- state error code 13 at 1.5 GHz: tool 0.564, extracted 0.063, difference -0.502 against 0.2
- state error code 14 at 1.5 GHz: tool 0.354, extracted -0.244, difference -0.598 against 0.2
- state error code 15 at 1.5 GHz: tool 0.385, extracted -0.365, difference -0.749 against 0.2
- state error code 16 at 1.5 GHz: tool 0.249, extracted -0.407, difference -0.656 against 0.2
- state error code 17 at 1.5 GHz: tool 0.317, extracted -0.512, difference -0.829 against 0.2
- state error code 18 at 1.5 GHz: tool 0.100, extracted -0.861, difference -0.961 against 0.2
- state error code 19 at 1.5 GHz: tool 0.167, extracted -1.030, difference -1.197 against 0.2
- state error code 20 at 1.5 GHz: tool 0.491, extracted -0.719, difference -1.210 against 0.2
- state error code 21 at 1.5 GHz: tool 0.517, extracted -0.946, difference -1.463 against 0.2
- state error code 22 at 1.5 GHz: tool 0.340, extracted -1.365, difference -1.705 against 0.2
- state error code 23 at 1.5 GHz: tool 0.366, extracted -1.674, difference -2.040 against 0.2
- state error code 24 at 1.5 GHz: tool 0.405, extracted -1.498, difference -1.903 against 0.2
- state error code 25 at 1.5 GHz: tool 0.472, extracted -1.841, difference -2.313 against 0.2
- state error code 26 at 1.5 GHz: tool 0.223, extracted -2.328, difference -2.550 against 0.2
- state error code 27 at 1.5 GHz: tool 0.289, extracted -2.780, difference -3.069 against 0.2
- state error code 28 at 1.5 GHz: tool 0.644, extracted -2.512, difference -3.156 against 0.2
- state error code 29 at 1.5 GHz: tool 0.670, extracted -3.030, difference -3.700 against 0.2
- state error code 30 at 1.5 GHz: tool 0.461, extracted -3.651, difference -4.113 against 0.2
- state error code 31 at 1.5 GHz: tool 0.487, extracted -4.288, difference -4.775 against 0.2
- state error code 9 at 2.5 GHz: tool 0.118, extracted -0.132, difference -0.250 against 0.2
- state error code 10 at 2.5 GHz: tool -0.122, extracted -0.420, difference -0.299 against 0.2
- state error code 11 at 2.5 GHz: tool -0.081, extracted -0.477, difference -0.396 against 0.2
- state error code 12 at 2.5 GHz: tool 0.268, extracted -0.145, difference -0.414 against 0.2
- state error code 13 at 2.5 GHz: tool 0.282, extracted -0.243, difference -0.525 against 0.2
- state error code 14 at 2.5 GHz: tool 0.067, extracted -0.555, difference -0.622 against 0.2
- state error code 15 at 2.5 GHz: tool 0.079, extracted -0.694, difference -0.774 against 0.2
- state error code 16 at 2.5 GHz: tool -0.080, extracted -0.764, difference -0.684 against 0.2
- state error code 17 at 2.5 GHz: tool -0.033, extracted -0.891, difference -0.858 against 0.2
- state error code 18 at 2.5 GHz: tool -0.268, extracted -1.257, difference -0.989 against 0.2
- state error code 19 at 2.5 GHz: tool -0.221, extracted -1.445, difference -1.224 against 0.2
- state error code 20 at 2.5 GHz: tool 0.130, extracted -1.110, difference -1.240 against 0.2
- state error code 21 at 2.5 GHz: tool 0.144, extracted -1.351, difference -1.494 against 0.2
- state error code 22 at 2.5 GHz: tool -0.059, extracted -1.789, difference -1.730 against 0.2
- state error code 23 at 2.5 GHz: tool -0.046, extracted -2.110, difference -2.064 against 0.2
- state error code 24 at 2.5 GHz: tool 0.010, extracted -1.922, difference -1.933 against 0.2
- state error code 25 at 2.5 GHz: tool 0.056, extracted -2.282, difference -2.338 against 0.2
- state error code 26 at 2.5 GHz: tool -0.192, extracted -2.770, difference -2.578 against 0.2
- state error code 27 at 2.5 GHz: tool -0.146, extracted -3.235, difference -3.089 against 0.2
- state error code 28 at 2.5 GHz: tool 0.219, extracted -2.958, difference -3.176 against 0.2
- state error code 29 at 2.5 GHz: tool 0.232, extracted -3.484, difference -3.716 against 0.2
- state error code 30 at 2.5 GHz: tool 0.016, extracted -4.109, difference -4.125 against 0.2
- state error code 31 at 2.5 GHz: tool 0.029, extracted -4.752, difference -4.781 against 0.2
