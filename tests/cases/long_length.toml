# One nfet of w = 0.42 um and l = 20.21 um
kit = "sky130"

[device.M1]
model = "nfet_01v8"
w = 0.42
l = 20.21
fingers = 1
drain = "d"
gate = "g"
source = "vss"
bulk = "vss"

[cell.single]
ports = ["d", "g", "vss"]
devices = ["M1"]
pattern = "A"
