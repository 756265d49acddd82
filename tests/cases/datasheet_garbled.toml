kind = "models"

[[spec]]
name = "tuning_low"
max = 15

[[spec]]
figure = "cal.error_pct"
max = 1
