# A crossed row that reads the model's figures at ss, 1.0 and 1.08 V and 85 C, for tests/test_tone_bench.py.
include = ["tests/cases/tone_rows.limits.toml"]

[[spec]]
name = "model_hot"
figure = "tone.model_sndr_db"
corners = ["slow"]
at = {temp = 85, vdd = [1.0, 1.08]}
