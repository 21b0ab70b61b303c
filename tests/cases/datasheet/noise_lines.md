Noise case for tests/test_datasheet.py, from `signoff sim signoff/awaiq.toml noise --corner tt --schematic`.

output_density_25mhz_nv = 41.2
output_density_1025mhz_nv = 38.7
input_density_25mhz_nv = 36.5
output_channel_1025mhz_uv_rms = 54.8
