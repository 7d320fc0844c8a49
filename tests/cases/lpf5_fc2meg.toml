# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 5
fc_hz = 2.0e6  # inside the gm window, but the cells fill node 1
gm_ua_v = 4.0  # unit transconductance of the xquad sizing
cell = "xquad"
