# Limits of bpa_1g35, a 1.35 GHz band of our own for the tests; the locked 1.9 GHz limits with the centre moved.
# Every row holds after calibration, on the extracted core with its spiral model attached.
# A plain row holds at every corner; its _mc twin holds in each of 40 mismatch samples at tt.

kind = "analog"
kit = "sky130"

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

[[spec]]
name = "gain"
figure = "cal.gain_db"
min = 20
unit = "dB"
about = "voltage gain from the RF input pin to the tank output at the centre frequency"
cell = "bpa_1g9_core"

[[spec]]
name = "gain_mc"
figure = "cal.gain_db"
min = 20
unit = "dB"
about = "voltage gain from the RF input pin to the tank output at the centre frequency"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "centre"
figure = "cal.f0_mhz"
min = 1336.5
max = 1363.5
unit = "MHz"
about = "frequency of peak gain, within 1% of 1350 MHz"
cell = "bpa_1g9_core"

[[spec]]
name = "centre_mc"
figure = "cal.f0_mhz"
min = 1336.5
max = 1363.5
unit = "MHz"
about = "frequency of peak gain, within 1% of 1350 MHz"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "bandwidth"
figure = "cal.bw_mhz"
min = 60
max = 190
unit = "MHz"
about = "-3 dB bandwidth around the gain peak"
cell = "bpa_1g9_core"

[[spec]]
name = "bandwidth_mc"
figure = "cal.bw_mhz"
min = 60
max = 190
unit = "MHz"
about = "-3 dB bandwidth around the gain peak"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "ringing"
figure = "cal.ring_decay_db"
min = 20
unit = "dB"
about = "fall of the output envelope from its peak after a 1 ns input kick to 200 ns after the kick"
cell = "bpa_1g9_core"

[[spec]]
name = "ringing_mc"
figure = "cal.ring_decay_db"
min = 20
unit = "dB"
about = "fall of the output envelope from its peak after a 1 ns input kick to 200 ns after the kick"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "noise_figure"
figure = "cal.nf_db"
max = 7
unit = "dB"
about = "noise figure at the centre frequency from a 50 ohm source"
cell = "bpa_1g9_core"

[[spec]]
name = "noise_figure_mc"
figure = "cal.nf_db"
max = 7
unit = "dB"
about = "noise figure at the centre frequency from a 50 ohm source"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "supply_current"
figure = "cal.idd_ma"
max = 3
unit = "mA"
about = "current drawn from every supply and reference pin after calibration"
cell = "bpa_1g9_core"

[[spec]]
name = "supply_current_mc"
figure = "cal.idd_ma"
max = 3
unit = "mA"
about = "current drawn from every supply and reference pin after calibration"
cell = "bpa_1g9_core"
samples = 40

[[spec]]
name = "s11"
figure = "cal.s11_db"
max = -10
unit = "dB"
about = "input reflection at the centre frequency in a 50 ohm system"
cell = "bpa_1g9_core"
stretch = true

[[spec]]
name = "core_area"
figure = "bpa_1g9_core.area_um2"
max = 10000
unit = "um2"
about = "area of the active core, spiral excluded"
cell = "bpa_1g9_core"
stretch = true
