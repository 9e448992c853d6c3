kits = ["ihp"]

[band]
low_ghz = 5.15
high_ghz = 5.35

[supply]
tolerance_pct = 10.0

[supply.nominal_v]
ihp = 1.2

[temperature]
low_c = -40.0
high_c = 125.0

[current]
max_ma = 4.0

[area]
max_mm2 = 0.2

[phase_noise]
max_dbc_hz = -105.0
offset_mhz = 1.0

[amplitude]
min_mv = 400.0
