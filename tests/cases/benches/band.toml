# stand-in band for tests/test_benches.py, with the keys that benches/stage.py reads

[spiral]
model = "standin_spiral"

[load]
output_ff = 50
iref_ua = 20

[[corner]]
name = "tt"

[[corner]]
name = "ss"
cap = "high"
