Difference gain of the drawn core alone

* Power the core and sink its bias
* Sink 1 uA from IB as the bias tree's NMOS mirror does, because IB is the gate of A3's PMOS diode.
vsupply VDD 0 {vdd}
ibias IBIAS 0 1u

* Place the core
* Join A3F to A3O, as the macro does, and load A3O with 10 pF.
xdut VA VB REFO A3O A3O IBIAS PD PDB VDD 0 noa_diffamp
cload A3O 0 10p

* Hold REFO at half of VDD
vrefo REFO 0 {vdd/2}

* Drive VA and VB about 0.25 V
vcommon COMMON 0 0.25
vpositive VA COMMON dc 0 ac 0.5
vnegative VB COMMON dc 0 ac 0.5 180

* Power the core up
vpd PD 0 0
vpdb PDB 0 {vdd}

.control
set num_threads=1
save a3o refo

* Take (A3O - REFO) per volt of VA - VB at 10 Hz
ac lin 1 10 10
let gain_vv = mag(v(a3o) - v(refo))
print gain_vv
.endc

.end
