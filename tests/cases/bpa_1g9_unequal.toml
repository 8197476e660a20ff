# hand-written test input: the keys of design/bpa_1g9/design.toml that the netlist, the benches and qtank check
# read, with M3 at 40 and M4 at 72 fingers (R12); the benches' gzero_unequal case and qtank check's unequal case
# band file: bands/bpa_1g9.toml

[band]
name = "bpa_1g9_unequal"
centre_mhz = 1900
kit = "sky130A"

[spiral]
turns = 4
width_um = 11.5
spacing_um = 2.4
outer_um = 245.19
inductance_nh = 5.20991

[m1]
fingers = 75
finger_um = 4
length_um = 0.15
current_ma = 1.5
gate = "poly strapped at both ends of every finger"
drain_v = 0.5

[m2]
fingers = 75
finger_um = 4
length_um = 0.15
role = "cascode"

[m2s]
fingers = 75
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
full_scale_needed_fingers = 170
edge_fingers = 21.5607
corner_spread = 0.0128559

[bank]
unit_um = 2.04
unit_ff = 9.5922
bits = 6
switch_fingers = 1
lsb_ff = 8.26297
lsb_bound_ff = 10.378
fixed_um = 11.4
fixed_pf = 0.266805

[predicted.tt]
gcode = 39
ccode = 24

[predicted.ss]
gcode = 66
ccode = 7

[predicted.ff]
gcode = 18
ccode = 44

[bias.m1]
mirror_fingers = 2
replica_um = 4
replica_length_um = 0.15
replica_cascode_um = 12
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
tt = 0.4985
ss = 0.5617
ff = 0.4312

[bias.cascode.gate_follow]
tt = 0.00855
ss = 0.00822
ff = 0.00873

[bias.pfet]
finger_um = 4
length_um = 0.5

[bias.pfet.headroom_v]
tt = 0.376
ss = 0.1866
ff = 0.5747

[steering_gate]
ramp_kohm = 14.908
ramp_length_um = 2.05
driver_nfet_um = 0.6
driver_pfet_um = 2.36
driver_length_um = 0.15

[steering_gate.current_ramp_ns]
tt = 2.047
ss = 4.18
ff = 1.006

[steering_gate.window_v]
tt = [1.1517, 1.3669]
ss = [1.2203, 1.472]
ff = [1.0825, 1.2502]

[m4_gate]
gate_r_kohm = 100.026
gate_r_length_um = 13.59
gate_c_pf = 10.9083
gate_c_um = 30
gate_c_count = 6

[m4_gate.gate_follow]
tt = 0.00881
ss = 0.00887
ff = 0.00853

[dac_switch]
switch_um = 0.42
switch_length_um = 0.15

[dac_switch.unit_drain_v]
tt = 0.8206
ss = 0.7124
ff = 0.8633

[bank_bias]
bias_kohm = 900.02
bias_length_um = 122.05

[decoupling]
cap_um = 30
cap_count = 8
cap_pf = 14.5444

[diffusion]
end_um = 0.29
shared_um = 0.28
