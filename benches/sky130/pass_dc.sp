* figlio_pass on-current at VIN 2.7 V and off-current at VIN 3.6 V

xdut vin g vout figlio_pass

vin  vin  0 2.7
vg   g    0 0.3
vout vout 0 1.8

.control
set num_threads=1

* on: VSG 2.4 V, VSD 0.9 V
op
let ion = -i(vin) * 1e3
echo "ion_ma = $&ion"

* off: VSG 0 V, VOUT discharged to VSS
alter vin  dc = 3.6
alter vg   dc = 3.6
alter vout dc = 0
op
let ioff = -i(vin) * 1e9
echo "ioff_na = $&ioff"
.endc

.end
