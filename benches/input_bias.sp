Input bias current through the user's bias resistors

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

* Start the inputs at the bias
* Set the inputs near 0.25 V before the operating point, because gmin stepping pulls
* these 10 MOhm nodes to ground and at sf, 0 C it then fails to converge. The inputs
* have one solution: 10 MOhm against a gate current below 2.5 nA moves them by at
* most 25 mV, and that current changes little over the range.
.nodeset v(inp)=0.25 v(inn)=0.25

.control
set num_threads=1
save inp inn bias

* Read the current through each resistor
op
let ib_positive_na = 1e9 * (v(bias) - v(inp)) / 10e6
let ib_negative_na = 1e9 * (v(bias) - v(inn)) / 10e6
print ib_positive_na ib_negative_na

* Take the larger magnitude
let ib_na = abs(ib_positive_na)
if abs(ib_negative_na) > ib_na
  let ib_na = abs(ib_negative_na)
end
print ib_na
.endc

.end
