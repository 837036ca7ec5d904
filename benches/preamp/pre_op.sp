* pre_op: supply current and output level at the 30 pF setting
.include source.inc
vin in 0 0.5

.control
op
let idd_ua = -i(vdd) * 1e6
let out_dc_v = v(out)
print idd_ua
print out_dc_v
.endc
.end
