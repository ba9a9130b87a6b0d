sieldo regulation at mid code
.include cells/sieldo.spice

* supply and inputs through their source impedances
vin vin_src 0 pwl(0 0 20u {vdd})
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* mid code 10000 from the core supply
vcore core 0 {vcore}
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 1 mA core load
* The load comes on once VIN has reached its level, so it never drives the held output below VSS.
iload vout 0 pwl(0 0 20u 0 22u 1m)

.control
* VOUT is within 1 uV of its level by 24 us at every corner, and the truncation error, not the
* 0.5 us limit, sets the step during the ramps.
tran 50n 60u 0 500n
meas tran vsettled avg v(vout) from=40u to=60u
let vout_error_pct = abs(vsettled - 1.2) / 1.2 * 100
echo "vout_settled = $&vsettled"
echo "vout_error_pct = $&vout_error_pct"
.endc
.end
