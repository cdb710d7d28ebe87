kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "decision_errors"
figure = "decision.errors"
max = 0

[[spec]]
name = "energy"
figure = "decision.energy_fj"
max = 80
unit = "fJ"
