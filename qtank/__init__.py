"""qtank: sizing of a Q-enhanced LC bandpass stage on sky130."""
