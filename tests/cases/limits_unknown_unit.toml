# Op-amp limits with a unit the sizer does not know
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 2.0
unit = "A"

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 70.0
unit = "dB"

[[spec]]
name = "unity_gain_bandwidth"
figure = "loop.ugb_khz"
min = 200.0
unit = "kHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55.0
unit = "deg"

[[spec]]
name = "input_noise"
figure = "noise.vn_1k_nv"
max = 400.0
unit = "nV/rtHz"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2.0
unit = "mV"
