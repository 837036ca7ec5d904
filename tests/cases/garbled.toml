# Broken TOML
kit = "sky130"
[device.M1
model = nfet_01v8
