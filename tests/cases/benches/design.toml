# stand-in design for tests/test_benches.py: the keys that benches/stage.py reads
# band file: tests/cases/benches/band.toml

[band]
name = "standin"
centre_mhz = 1900

[dac]
bits = 7

[bank]
bits = 6

[predicted.tt]
gcode = 40
ccode = 20

# a code just under the edge, so that the kick's ring is still well above numerical noise 200 ns on
[predicted.ss]
gcode = 80
ccode = 20
