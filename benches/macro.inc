* Macro with its loads

.include supply.inc

* Load the pins
* Take 10 pF on OUT and REF for an ADC input, 1 pF on READY for an MCU pin.
.param out_load=10p ref_load=10p
cout OUT 0 {out_load}
cref REF 0 {ref_load}
cready READY 0 1p

* Place the macro
xdut INP INN OUT REF READY PD IBIAS CLAMPQ READYQ GAINQ RSTN VDDQ VDD 0 noa_vitals
