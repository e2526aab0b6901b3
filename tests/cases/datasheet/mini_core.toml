# A second small configuration for tests/test_datasheet_rows.py, as signoff/ilfd.toml stands beside the main one:
# its corners and one row, written in the file itself.
kind = "analog"
kit = "ihp-sg13g2"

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
name = "ilfd_core_range"
figure = "ilfd_core.range_mhz"
min = 300
unit = "MHz"
