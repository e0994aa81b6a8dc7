# Rows included by config.toml

[[spec]]
name = "line_sensitivity"
figure = "line.sens_pct_per_v"
max = 1

[[spec]]
name = "loop_gain"
figure = "loop.gain_db"
max = 0

[[spec]]
name = "loop_damping"
figure = "loop.min_return_distance"
min = 0.5

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50

[[spec]]
name = "function"
figure = "main.iout_ua"
min = 9.7
max = 10.3
