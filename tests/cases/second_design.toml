# hand-written test input derived from design/bpa_1g9/design.toml: other M3, M4, DAC and bank sizes, netlist keys only

[band]
name = "second"
centre_mhz = 1900
kit = "sky130A"

[m1]
fingers = 100
finger_um = 4
length_um = 0.15
current_ma = 1.94297

[m2]
fingers = 100
finger_um = 4
length_um = 0.15

[m2s]
fingers = 100
finger_um = 4
length_um = 0.15

[m3]
fingers = 40
finger_um = 4
length_um = 0.15

[m4]
fingers = 48
finger_um = 4
length_um = 0.15

[dac]
length_um = 2
finger_um = 4
reference_fingers = 1
base_fingers = 4
lsb_fingers = 2
bits = 5

[bank]
unit_um = 1.85
bits = 5
switch_fingers = 1
fixed_um = 7.66

[bias.m1]
mirror_fingers = 2
replica_um = 4.12
replica_length_um = 0.15
replica_cascode_um = 13.5
feed_length_um = 6.4
cap_um = 9.29
cap_count = 1

[bias.cascode]
diode_um = 0.54
diode_length_um = 3
cap_um = 30
cap_count = 6

[bias.pfet]
finger_um = 4
length_um = 0.5

[steering_gate]
ramp_kohm = 11.22
ramp_length_um = 1.55
driver_nfet_um = 0.79
driver_pfet_um = 3.13
driver_length_um = 0.15

[m4_gate]
gate_r_length_um = 13.59
gate_c_um = 30
gate_c_count = 7

[dac_switch]
switch_um = 0.42
switch_length_um = 0.15

[bank_bias]
bias_length_um = 135.6

[decoupling]
cap_um = 30
cap_count = 7

[diffusion]
end_um = 0.29
shared_um = 0.28
