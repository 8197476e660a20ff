# hand-written test input: the keys of design/bpa_1g9/design.toml that the netlist and the benches read,
# with M3 and M4 of unequal width (R12); the benches' gzero_unequal case
# band file: bands/bpa_1g9.toml

[band]
name = "bpa_1g9_unequal"
centre_mhz = 1900
kit = "sky130A"

[spiral]
inductance_nh = 6.14994

[m1]
fingers = 100
finger_um = 4
length_um = 0.15
current_ma = 1.94297
gate = "poly strapped at both ends of every finger"
drain_v = 0.5

[m2]
fingers = 100
finger_um = 4
length_um = 0.15
role = "cascode"

[m2s]
fingers = 100
finger_um = 4
length_um = 0.15
role = "steering cascode, on while det_en is high"

[m3]
fingers = 40
finger_um = 4
length_um = 0.15

[m4]
fingers = 72
finger_um = 4
length_um = 0.15

[dac]
length_um = 2
finger_um = 4
reference_fingers = 1
base_fingers = 1
lsb_fingers = 1
bits = 7

[dac_switch]
switch_um = 0.42
switch_length_um = 0.15

[dac_switch.unit_drain_v]
tt = 0.8215
ss = 0.7153
ff = 0.8647

[bank]
unit_um = 1.85
bits = 6
switch_fingers = 1
fixed_um = 7.66

[bias]

[bias.m1]
mirror_fingers = 2
replica_um = 4.12
replica_length_um = 0.15
feed_kohm = 46.993
feed_length_um = 6.4
cap_um = 9.29
cap_count = 1

[bias.cascode]
diode_um = 0.54
diode_length_um = 3
cap_um = 30
cap_count = 6
cap_pf = 10.9083

[bias.cascode.m1_drain_v]
tt = 0.4997
ss = 0.5636
ff = 0.4325

[bias.cascode.gate_follow]
tt = 0.00947
ss = 0.0091
ff = 0.00966

[bias.pfet]
finger_um = 4
length_um = 0.5

[bias.pfet.headroom_v]
tt = 0.376
ss = 0.1866
ff = 0.5747

[steering_gate]
ramp_kohm = 11.22
ramp_length_um = 1.55
driver_nfet_um = 0.79
driver_pfet_um = 3.13
driver_length_um = 0.15

[m4_gate]
gate_r_kohm = 100.026
gate_r_length_um = 13.59
gate_c_pf = 12.7263
gate_c_um = 30
gate_c_count = 7

[m4_gate.gate_follow]
tt = 0.00884
ss = 0.00884
ff = 0.00872

[bank_bias]
bias_kohm = 999.964
bias_length_um = 135.6

[decoupling]
cap_um = 30
cap_count = 7
cap_pf = 12.7263

[diffusion]
end_um = 0.29
shared_um = 0.28

[predicted.tt]
gcode = 29
ccode = 27

[predicted.ss]
gcode = 50
ccode = 12

[predicted.ff]
gcode = 13
ccode = 47
