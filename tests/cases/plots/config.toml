# Rows of the plot tests, split over two files as in the project
include = "tests/cases/plots/rows.toml"

[[spec]]
name = "drift"
figure = "drift.tc_ppm"
max = 350

[[spec]]
name = "trim_step"
figure = "trim.step_pct"
max = 1
