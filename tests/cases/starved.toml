kits = ["ihp"]

[band]
low_ghz = 2.40
high_ghz = 2.48

[supply]
tolerance_pct = 10.0

[supply.nominal_v]
ihp = 1.2

[temperature]
low_c = -40.0
high_c = 125.0

[current]
max_ma = 0.3

[area]
max_mm2 = 0.3

[phase_noise]
max_dbc_hz = -105.0
offset_mhz = 1.0

[amplitude]
min_mv = 400.0
