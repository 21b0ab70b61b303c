Clock duty case for tests/test_datasheet.py, from `signoff sim signoff/awaiq.toml ssb --corner tt --at ckduty=0.49,0.495,0.5,0.505,0.51,0.515,0.52`, on the extracted core.

| Clock duty (%) | Image suppression (dB) | Wanted margin (dB) | Gain (dB) |
|---|---|---|---|
| 49 | 26 | 40 | 0.9 |
| 49.5 | 40 | 45 | 0.9 |
| 50 | 90 | 47 | 0.9 |
| 50.5 | 40 | 45 | 0.9 |
| 51 | 30 | 40 | 0.9 |
| 51.5 | failed: no operating point | failed | failed |
| 52 | 20 | 35 | 0.9 |
