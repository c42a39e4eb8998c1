# Known parameters for the model's tests, typed in by hand
corner = "tt_1p20V_25C"
vdd_v = 1.2
sae_ps = [550,,, 600, 650, 700, 750, 800, 850, 900]
start_ps = 500
ramp_ps = 0
read_current_ua = 10
read_sigma_ua = 0.3
bitline_ff = 20
imbalance_mv = 5
slow_value = 0
sense_sigma_mv = 12
