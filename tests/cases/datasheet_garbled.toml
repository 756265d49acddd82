[[spec]]
name = "tuning_low"
max 15
