# Mirror drawn A B A B, whose centroids sit a finger pitch apart
kit = "sky130"

[device.M3]
model = "nfet_01v8"
w = 1.0
l = 16.0
fingers = 2
drain = "n1"
gate = "n1"
source = "vss"
bulk = "vss"

[device.M4]
model = "nfet_01v8"
w = 1.0
l = 16.0
fingers = 2
drain = "out1"
gate = "n1"
source = "vss"
bulk = "vss"

[cell.abab_load]
ports = ["n1", "out1", "vss"]
devices = ["M3", "M4"]
pattern = "ABAB"
dummy_gate = "vss"
dummy_diffusion = ["n1", "out1"]
