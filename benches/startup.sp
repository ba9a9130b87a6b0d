sieldo start-up
.include cells/sieldo.spice

* VIN from 0 to the corner's supply, in 10 us first and in 1 ms after the reset
.param ramp = 10u
vin vin_src 0 pwl(0 0 {ramp} {vdd})
rin vin_src vin 0.5

* Model the chip's reference on the same cell. REF follows VIN up to 0.8 V, and IBIAS reaches
* the pin only through an hv PMOS mirror from VIN, so it needs VIN headroom.
bref ref_src 0 v = min(0.8, max(v(vin) - 0.3, 0))
rref ref_src ref 1k
iset bias_set 0 2u
xmset bias_set bias_set vin vin sg13_hv_pmos w=10u l=4u
xmib ibias bias_set vin vin sg13_hv_pmos w=10u l=4u

* TRIM4 follows the core supply, which rises with VIN
vcore core 0 pwl(0 0 {ramp} {vcore})
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 1 mA load as a resistor, so it draws nothing before VOUT rises
rload vout 0 1.2k

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

* settle after a 10 us ramp
* Steps up to 100 ns: the peak agrees with a 20 ns limit within 0.25 mV and the settled
* output within 1 uV at every corner. A 200 ns limit raised the peak by 0.7 mV.
tran 20n 110u 0 100n
wrdata startup_10us.dat v(vin) v(vout)
meas tran vend find v(vout) at=110u
meas tran vpeak max v(vout) from=0 to=110u
let vout_error_pct = abs(vend - 1.2) / 1.2 * 100
echo "vout_error_pct = $&vout_error_pct"
echo "vout_peak_10us = $&vpeak"

* peak during a 1 ms ramp
alterparam ramp = 1m
reset
* Steps up to 2 us: both figures agree with a 1 us limit within 15 uV at every corner.
* A 5 us limit stopped with timestep too small at fast_hot.
tran 200n 1.2m 0 2u
wrdata startup_1ms.dat v(vin) v(vout)
meas tran vpeak_slow max v(vout) from=0 to=1.2m
echo "vout_peak_1ms = $&vpeak_slow"

* highest VOUT while VIN is under 1.4 V
meas tran t_vin_1v4 when v(vin)=1.4
meas tran vbump max v(vout) from=0 to=$&t_vin_1v4
echo "vout_before_release_1ms = $&vbump"
.endc
.end
