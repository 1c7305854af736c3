include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 5
unit = "ns"
