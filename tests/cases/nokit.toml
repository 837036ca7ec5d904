# A kit that does not exist
kit = "nokit"

[device.M1]
model = "nfet_01v8"
w = 0.42
l = 20.2
fingers = 1
drain = "d"
gate = "g"
source = "vss"
bulk = "vss"

[cell.single]
ports = ["d", "g", "vss"]
devices = ["M1"]
pattern = "A"
