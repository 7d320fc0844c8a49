# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 8  # three past the largest order the cells leave room for
fc_hz = 1.0e6
gm_ua_v = 4.0  # unit transconductance of the xquad sizing
cell = "xquad"
