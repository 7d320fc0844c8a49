# Fifth-order Butterworth low-pass of the lpf5 block
[filter]
name = "lpf5"
family = "butterworth"
order = 5
fc_hz = 1.0e3  # below the largest cap_cmim unit
gm_ua_v = 4.0  # unit transconductance of the xquad sizing
cell = "xquad"
