[pair]
device = "nokit_pfet"
w = 40.0
l = 1.0
nf = 4
units = 2
dummies = 4
