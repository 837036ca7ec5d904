# Pair drawn in finger pairs A A B B A A B B, the A B A B order of a pair row
kit = "sky130"

[device.M1]
model = "pfet_01v8"
w = 10.0
l = 4.0
fingers = 4
drain = "n1"
gate = "inn"
source = "tail"
bulk = "vdd"

[device.M2]
model = "pfet_01v8"
w = 10.0
l = 4.0
fingers = 4
drain = "out1"
gate = "inp"
source = "tail"
bulk = "vdd"

[cell.abab_pair]
ports = ["inn", "inp", "n1", "out1", "tail", "vdd"]
devices = ["M1", "M2"]
pattern = "AABBAABB"
dummy_gate = "vdd"
dummy_diffusion = ["tail", "tail"]
