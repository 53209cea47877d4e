* stand-in pad: no PAD trace
vsupply vdd 0 1.8
vother other 0 0.3
