include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "quad_current"
figure = "chain.quad_ma"
min = 0.49
max = 0.63
unit = "mA"
about = "quad current a side (transistors)"

[[spec]]
name = "quad_current_mismatch"
samples = 3
figure = "chain.quad_low_ma"
min = 0.49
unit = "mA"
about = "lower quad current over three seeds (transistors)"

[[spec]]
name = "iip3_model_difference"
figure = "linearity.iip3_difference_signed_db"
min = -2
max = 2
unit = "dB"
corners = ["tt_027C_1v80"]
reason = "typical only"
about = "model IIP3 less the transistor chain's (model and transistors)"
