# Limits file for the record tests
[[spec]]
name = "amplitude_mismatch"
figure = "drive.amp_v"
min = 0.3
max = 0.6

[[spec]]
name = "loop_pm"
figure = "loop.pm_deg"
min = 50
