# One nfet of w = 1.0 um and l = 0.14 um
kit = "sky130"

[device.M1]
model = "nfet_01v8"
w = 1.0
l = 0.14
fingers = 1
drain = "d"
gate = "g"
source = "vss"
bulk = "vss"

[cell.single]
ports = ["d", "g", "vss"]
devices = ["M1"]
pattern = "A"
