kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "kickback"
figure = "decision.kickback_mv"
max = 15
unit = "mV"
