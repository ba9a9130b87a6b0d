sieldo load step
.include cells/sieldo.spice

* supply and inputs through their source impedances
vin vin_src 0 pwl(0 0 20u {vdd})
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* mid code from the core supply
vcore core 0 {vcore}
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 0.1 mA, then 10 mA with 1 us edges at 150 us, back at 200 us
* 10 mA again at 250 us, released to nothing at 300 us
iload vout 0 pwl(0 0 20u 0.1m 150u 0.1m 151u 10m 200u 10m 201u 0.1m 250u 0.1m 251u 10m 300u 10m 301u 0)

.control
save v(vout)
tran 10n 350u
meas tran vbefore avg v(vout) from=140u to=150u
meas tran vlow min v(vout) from=150u to=200u
meas tran vloaded avg v(vout) from=190u to=200u
meas tran vhigh max v(vout) from=200u to=250u
meas tran vloaded_release avg v(vout) from=290u to=300u
meas tran vrelease max v(vout) from=300u to=350u
meas tran vpeak max v(vout) from=100u to=350u
let undershoot_mv = (vbefore - vlow) * 1000
let overshoot_mv = (vhigh - vloaded) * 1000
let release_overshoot_mv = (vrelease - vloaded_release) * 1000
let load_reg_mv = (vbefore - vloaded) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_peak_v = $&vrelease"
echo "load_regulation_mv = $&load_reg_mv"
.endc
.end
