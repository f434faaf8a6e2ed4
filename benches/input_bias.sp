Input bias current through the user's bias resistors

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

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
