# bpa_1g8: a 1.8 GHz band of our own, for the tests of a second band's outputs
name = "bpa_1g8"
centre_mhz = 1800
limits = "tests/cases/bpa_1g8.limits.toml"
kit = "sky130A"

# limits, held against its own limits file
[spec]
gain_db_min = 20
f0_mhz_min = 1782
f0_mhz_max = 1818
bw_mhz_min = 60
bw_mhz_max = 190
ring_decay_db_min = 20
nf_db_max = 7
idd_ma_max = 3

[load]
output_ff = 50
source_ohm = 50
iref_ua = 10

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[spiral]
model = "spiral_1g8_model"
outer_max_um = 250
# the self-resonance must sit at least this far above the centre
resonance_ratio = 2.0

# sizing's own margins inside the limits
[design]
nf_db_target = 5.5
idd_ma_target = 2.4
dac_spare = 0.4
window_codes_min = 4
bank_lsb_max = 0.0035
layout_tank_ff = 80
detector_ua = 60
trip_mv = [40, 80]
count_window_us = 0.5
