# A small unit array of fc_ota_dac for the tests: two bits and the bias units

cell = "fc_ota_dac"
substrate = "VSS"
supplies = ["VSS", "VDD"]

[[array]]
name = "trim"
gate = "VBD"
dummy = "VDD"
reach = 5.0
tolerance = 0.1
groups = [
    { name = "bit0", nets = ["HN0", "HP0"] },
    { name = "bit1", nets = ["HN1", "HP1"] },
    { name = "bias", nets = ["VBD"] },
]

[[group]]
type = "pmos"
rings = [{ tap = "n", net = "VDD" }]

[[group]]
type = "nmos"
rings = [{ tap = "p", net = "VSS" }]
