# Changes to designs/opamp.toml, one table per sizer case

# A replica at 15 times the reference leaves the second stage no budget
[strong_replica.opamp]
replica_ratio = 15

# A replica of M6 on a finger of its own size
[unlike_replica.device.M11]
l = 2.0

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
