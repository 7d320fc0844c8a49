[filter]
name = "lpf5"
# corner at 1.00 MHz ± 2 %, saved in Latin-1
family = "butterworth"
order = 5
fc_hz = 1.0e6
gm_ua_v = 4.0
