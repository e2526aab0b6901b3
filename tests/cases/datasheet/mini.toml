# A small configuration for tests/test_datasheet_rows.py: the limits above and one row of the project's own,
# with mismatch samples at one corner.
include = "tests/cases/datasheet/mini.limits.toml"

[[spec]]
name = "div_margin_mismatch"
figure = "div.margin_pct"
min = 15
unit = "%"
samples = 30
corners = ["ss_hot"]
reason = "test"
