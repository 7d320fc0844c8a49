# Example of the gyrator filter paper, section IV (Table 1 and Table 2)
[filter]
name = "gyrator_paper"
family = "butterworth"
order = 5
fc_hz = 200e3
gm_ua_v = 1.835
ro_mohm = 0.01  # gm*Ro of 0.018, too lossy for pre-warping to restore fc

# printed beside the tool's figures, for comparison only
[paper]
corner_khz = 182.4  # corner of the unwarped filter with the real cell
factor = 1.096  # frequency scaling the paper applied to restore it
