# Corners and one model row, as a locked limits file holds them, for tests/test_tone_bench.py.
[[corner]]
name = "tt"
temp = 27
vdd = 1.2

[[corner]]
name = "slow"
temp = 0
vdd = 1.08

[[corner]]
name = "fast"
temp = 85
vdd = 1.32

[[spec]]
name = "model_agreement"
figure = "tone.model_error_db"
