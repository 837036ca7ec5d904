* Sources of every preamplifier bench. vcm comes from 0.5 V through 100 kOhm,
* the largest source impedance that the datasheet allows, and vpark through
* 10 kOhm; both resistors add their noise. One select pin is high.
xdut in vcm vpark s3 s10 s30 out ibias vdd vss preamp
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 0.5
rcm ref vcm 100k
vpark_source park 0 0.5
rpark park vpark 10k
ibias ibias 0 100n
cload out 0 2p
v3 s3 0 0
v10 s10 0 0
v30 s30 0 {vdd}
