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

* 0.1 mA, then 10 mA with 1 us edges at 30 us, back at 36 us
* 10 mA again at 42 us, released to nothing at 48 us
* VOUT settles within 20 uV 2.5 us after the VIN ramp and within 5 uV 3.1 us after every step at
* every corner, so a 6 us state leaves its last 2 us settled for the averages.
* The load comes on once VIN has reached its level, so it never drives the held output below VSS.
iload vout 0 pwl(0 0 20u 0 22u 0.1m 30u 0.1m 31u 10m 36u 10m 37u 0.1m 42u 0.1m 43u 10m 48u 10m 49u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
* Keep the 10 ns step everywhere. VOUT rings for about 100 ns after each edge, and a 20 ns
* limit moved the overshoot at fast_hot by 2.8 mV.
tran 10n 54u
wrdata load_step.dat v(vout) @iload[current]
meas tran vbefore avg v(vout) from=25u to=30u
meas tran vlow min v(vout) from=30u to=36u
meas tran vloaded avg v(vout) from=34u to=36u
meas tran vhigh max v(vout) from=36u to=42u
meas tran vloaded_release avg v(vout) from=46u to=48u
meas tran vrelease max v(vout) from=48u to=54u
meas tran vpeak max v(vout) from=25u to=54u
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
