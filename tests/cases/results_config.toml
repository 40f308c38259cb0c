[[spec]]
name = "cutoff"
figure = "top.fc_mhz"
min = 4.8
max = 5.2
unit = "MHz"
about = "Tuned edge"

[[spec]]
name = "cutoff_mismatch"
figure = "response.fc_mhz"
min = 4.8
max = 5.2
unit = "MHz"
about = "Tuned edge under mismatch"

[[spec]]
name = "noise"
figure = "noise.input_nv"
max = 50
unit = "nV/rtHz"
about = "Input noise"
