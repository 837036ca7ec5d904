# Changes to designs/opamp.toml, one table per sizer case

# A single wide nulling device needs a length over the kit's longest bin
[wide_nulling.device.M9]
w = 1.0
series = 1

# A pair that is off the pfet table in current density
[sparse_pair.opamp]
pair_density = 1e-3
