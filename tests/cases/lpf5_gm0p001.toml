# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 5
fc_hz = 1.0e6
gm_ua_v = 0.001  # far below the window
cell = "xquad"
