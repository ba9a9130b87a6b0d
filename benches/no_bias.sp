sieldo without bias current
.include cells/sieldo.spice

* supply and reference as usual
vin vin_src 0 pwl(0 0 20u {vdd})
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k

* IBIAS source off in the first run, 20% low in the second
iib vin ibias dc 0

* mid code from the core supply
vcore core 0 pwl(0 0 20u {vcore})
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* nothing on VOUT but the blocks, so pass device leakage is seen in full

.control
save v(vout) v(xdut.gate) i(vin)
tran 200n 400u
meas tran vout_no_bias_v avg v(vout) from=380u to=400u
meas tran vout_no_bias_max max v(vout) from=0 to=400u
meas tran iin avg i(vin) from=380u to=400u
let iin_no_bias_ua = -iin * 1e6
echo "iin_no_bias_ua = $&iin_no_bias_ua"

* IBIAS 20% low
reset
alter iib dc = 1.6u
tran 200n 400u
meas tran vout_low_bias_v avg v(vout) from=380u to=400u
meas tran vout_low_bias_max max v(vout) from=0 to=400u
.endc
.end
