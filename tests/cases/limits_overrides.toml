# Changes to the [opamp] table of designs/opamp.toml, one table per limit case

# Cc of 0.36365 CL rounds up to a 30.05 um MIM side, one grid step over 30 um
[mim_past]
cc_ratio = 0.36365

# Cc of 0.3636 CL rounds up to a 30.00 um MIM side
[mim_inside]
cc_ratio = 0.3636

# A pair density far below the pfet table's current at VGS = 0
[thin_pair]
pair_density = 1e-25
