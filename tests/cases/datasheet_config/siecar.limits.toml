kind = "models"
include = "tests/cases/datasheet_config/corners.toml"

[[spec]]
name = "tuning_low"
figure = "tuning.f_code0_mhz"
max = 15
unit = "MHz"
about = "Tuning: restorer output at the lowest code"

[[spec]]
name = "calibration"
figure = "cal.error_pct"
min = -1
max = 1
unit = "%"
about = "Calibration: carrier error after the search"

[[spec]]
name = "calibration_stretch"
figure = "cal.error_pct"
min = -0.5
max = 0.5
unit = "%"
stretch = true
about = "Calibration, stretch: carrier error after the search"

[[spec]]
name = "linearity"
figure = "dnl.dnl_max_lsb"
max = 0.75
unit = "LSB"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about = "Linearity: DNL, all 256 codes"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 2
unit = "%"
about = "Model against transistors"
