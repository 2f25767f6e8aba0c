[pair]
device = "pfet_g5v0d10v5"
w = 1.6
l = 1.0
nf = 4
units = 2
dummies = 4
