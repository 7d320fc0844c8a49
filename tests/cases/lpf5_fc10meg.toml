# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 5
fc_hz = 10.0e6  # above the phase budget of the gm zero
gm_ua_v = 4.0  # unit transconductance of the xquad sizing
cell = "xquad"
