Noise case for tests/test_datasheet.py, from `signoff sim signoff/awaiq.toml noise --corner tt` on the extracted core.

| Figure | Value | Unit |
|---|---|---|
| Output noise density at 25 MHz | 41.2 | nV/sqrt(Hz) |
| Output noise density at 1025 MHz | 38.7 | nV/sqrt(Hz) |
| Input-referred noise density at 25 MHz | 36.5 | nV/sqrt(Hz) |
| Output noise integrated over 2 MHz at 1025 MHz | 54.8 | uV rms |

| Device | Contribution at 25 MHz (nV/sqrt(Hz)) |
|---|---|
| xbranchi.rdeg | 20.1 |
