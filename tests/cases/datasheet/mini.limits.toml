# A small limits file for tests/test_datasheet_rows.py: the specification's corners and a few of its rows,
# one of each kind the generator writes (every corner, one corner, pending with a figure, pending with none,
# stretch, mismatch samples at one corner).
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "first_lock"
figure = "lock.phase_err_ps"
max = 50
unit = "ps"
corners = ["tt"]
reason = "test"

[[spec]]
name = "vco_fmin"
figure = "vco.fmin_ghz"
max = 6.24
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 3.75
max = 6.25
unit = "MHz"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 1.5
unit = "ps"
corners = ["tt"]
reason = "test"

[[spec]]
name = "jitter_stretch"
figure = "noise.jitter_ps"
max = 1.2
unit = "ps"
corners = ["tt"]
reason = "test"
stretch = true
