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

* 0.1 mA, then 10 mA with 1 us edges at 50 us, back at 65 us
* 10 mA again at 80 us, released to nothing at 95 us
* Every step settles within 20 uV in 2.1 us at every corner (design notes), so 15 us a state
* leaves seven times that; the 10 ns step resolves the peaks.
iload vout 0 pwl(0 0 20u 0.1m 50u 0.1m 51u 10m 65u 10m 66u 0.1m 80u 0.1m 81u 10m 95u 10m 96u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
tran 10n 110u
wrdata load_step.dat v(vout) @iload[current]
meas tran vbefore avg v(vout) from=45u to=50u
meas tran vlow min v(vout) from=50u to=65u
meas tran vloaded avg v(vout) from=63u to=65u
meas tran vhigh max v(vout) from=65u to=80u
meas tran vloaded_release avg v(vout) from=93u to=95u
meas tran vrelease max v(vout) from=95u to=110u
meas tran vpeak max v(vout) from=40u to=110u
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
