include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "extra"
about = "Row of the including file"
figure = "enable.settle_us"
unit = "us"
max = 2
