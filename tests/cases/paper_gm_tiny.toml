# Example of the gyrator filter paper, section IV (Table 1 and Table 2)
[filter]
name = "gyrator_paper"
family = "butterworth"
order = 5
fc_hz = 200e3
gm_ua_v = 1e-12  # far too little gm for the paper's Ro
ro_mohm = 28.0  # simulated output resistance of the paper's transconductor, single-ended

# printed beside the tool's figures, for comparison only
[paper]
corner_khz = 182.4  # corner of the unwarped filter with the real cell
factor = 1.096  # frequency scaling the paper applied to restore it
