kind = "models"
kit = "sky130"
include = "signoff/corners.toml"

[models]
no_liberty = "a stand-in limits file for the datasheet tests"

# SPECIFICATION ROWS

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
reason = "the stand-in run has mismatch at three corners"
about = "Linearity: DNL, all 256 codes"

[[spec]]
name = "power"
figure = "typ.supply_ma"
max = 0.9
unit = "mA"
corners = ["tt"]
reason = "the typical supply current is specified at tt"
about = "Power: VDD, ladder reference and bias currents together, 28.5 MHz, modulating"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 2
unit = "%"
about = "Model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the search logic's bench names no corner"
about = "Logic: self-checking bench of the search around the model"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow bench times its own corners"
about = "Logic flow: worst setup slack over the slow and fast corners"
