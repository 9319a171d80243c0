# A configuration whose crossed row at ss and 85 C reads code errors alone, for tests/test_tone_bench.py.
include = "tests/cases/tone_rows.limits.toml"

[[spec]]
name = "function_hot"
figure = "tone.code_errors"
corners = ["slow"]
at = {temp = 85}
