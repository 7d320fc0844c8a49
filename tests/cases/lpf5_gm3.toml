# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 5
fc_hz = 1.0e6
gm_ua_v = 3.0  # a copy of lpf5 whose cells fill node 1
cell = "xquad"
