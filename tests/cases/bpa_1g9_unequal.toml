# hand-written test input: the keys of design/bpa_1g9/design.toml that the netlist, the benches and qtank check
# read, with M3 and M4 of unequal width (R12); the benches' gzero_unequal case and qtank check's unequal case
# band file: bands/bpa_1g9.toml

[band]
name = "bpa_1g9_unequal"
centre_mhz = 1900
kit = "sky130A"

[spiral]
turns = 4.5
width_um = 10.5
spacing_um = 2.4
outer_um = 238.14
inductance_nh = 6.05007

[m1]
fingers = 80
finger_um = 4
length_um = 0.15
current_ma = 1.6377
gate = "poly strapped at both ends of every finger"
drain_v = 0.5

[m2]
fingers = 80
finger_um = 4
length_um = 0.15
role = "cascode"

[m2s]
fingers = 80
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
bits = 8
base_ua = 10
lsb_ua = 10
full_scale_needed_fingers = 140
edge_fingers = 18.0983
corner_spread = 0.0128559

[bank]
unit_um = 1.86
unit_ff = 8.0802
bits = 6
switch_fingers = 1
lsb_ff = 6.78457
lsb_bound_ff = 8.67574
fixed_um = 8.65
fixed_pf = 0.15488

[predicted.tt]
gcode = 32
ccode = 25

[predicted.ss]
gcode = 56
ccode = 8

[predicted.ff]
gcode = 13
ccode = 47

[bias.m1]
mirror_fingers = 2
replica_um = 3.91
replica_length_um = 0.15
replica_cascode_um = 11.94
feed_kohm = 46.993
feed_length_um = 6.4
cap_um = 9.29
cap_count = 1

[bias.cascode]
diode_um = 0.54
diode_length_um = 3
cap_um = 30
cap_count = 5
cap_pf = 9.0902

[bias.cascode.m1_drain_v]
tt = 0.4972
ss = 0.5601
ff = 0.4302

[bias.cascode.gate_follow]
tt = 0.0091
ss = 0.00875
ff = 0.00929

[bias.pfet]
finger_um = 4
length_um = 0.5

[bias.pfet.headroom_v]
tt = 0.3761
ss = 0.1866
ff = 0.5747

[steering_gate]
ramp_kohm = 13.875
ramp_length_um = 1.91
driver_nfet_um = 0.64
driver_pfet_um = 2.53
driver_length_um = 0.15

[steering_gate.current_ramp_ns]
tt = 2.04
ss = 4.164
ff = 1.003

[steering_gate.window_v]
tt = [1.1514, 1.3672]
ss = [1.2199, 1.4722]
ff = [1.0823, 1.2504]

[m4_gate]
gate_r_kohm = 100.026
gate_r_length_um = 13.59
gate_c_pf = 9.0902
gate_c_um = 30
gate_c_count = 5

[m4_gate.gate_follow]
tt = 0.00878
ss = 0.00887
ff = 0.00836

[dac_switch]
switch_um = 0.42
switch_length_um = 0.15

[dac_switch.unit_drain_v]
tt = 0.8207
ss = 0.7122
ff = 0.8637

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
