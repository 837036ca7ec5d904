# Changes to designs/opamp.toml, one table per sizer case

# A single wide nulling device needs a length over the kit's longest bin
[wide_nulling.device.M9]
w = 1.0
series = 1

# A pair that is off the pfet table in current density
[sparse_pair.opamp]
pair_density = 1e-3

# A short narrow load, whose flicker noise is over the limit
[short_load.device.M3]
w = 0.42
l = 8.0

[short_load.device.M4]
w = 0.42
l = 8.0
