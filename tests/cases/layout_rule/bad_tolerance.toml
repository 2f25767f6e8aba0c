cell = "fc_ota_pair"
substrate = "VSS"
supplies = ["VSS", "VDD"]

[[pair]]
gates = ["INP", "INN"]
dummy = "TAIL"
tolerance = "0.1 um"

[[group]]
type = "pmos"
rings = [{ tap = "n", net = "bulk" }]
