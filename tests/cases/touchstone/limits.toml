# made-up limits for the Touchstone writer's tests, one corner
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "insertion_loss"
figure = "sparam.insertion_loss_db"
max = 5.0
unit = "dB"
