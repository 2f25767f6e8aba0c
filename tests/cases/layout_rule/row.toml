# One row of fc_ota_core's sinks for the tests

cell = "fc_ota_core"
substrate = "VSS"
supplies = ["VSS", "VDD"]

[[row]]
name = "sinks"
gates = ["IBIAS"]
drains = ["FOLDN", "FOLDP"]
dummy = "VSS"
count = 1

[[group]]
type = "nmos"
rings = [{ tap = "p", net = "VSS" }]
