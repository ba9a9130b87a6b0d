sieldo start-up with IBIAS or REF late
.include cells/sieldo.spice

* VIN up in 10 us, then IBIAS at 50 us in the first run and REF at 50 us in the second
.param ibias_at = 50u
.param ref_at = 0
vin vin_src 0 pwl(0 0 10u {vdd})
rin vin_src vin 0.5
vref ref_src 0 pwl(0 0 {ref_at + 1n} 0 {ref_at + 5u} 0.8)
rref ref_src ref 1k
iib vin ibias pwl(0 0 {ibias_at + 1n} 0 {ibias_at + 5u} 2u)
rib vin ibias 100meg

* mid code from the core supply
vcore core 0 pwl(0 0 10u {vcore})
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo
rload vout 0 1.2k

.control
save v(vout)
tran 50n 200u
meas tran vpeak_ibias max v(vout) from=0 to=200u
meas tran vend_ibias find v(vout) at=200u
echo "vout_peak_ibias_late = $&vpeak_ibias"
echo "vout_end_ibias_late = $&vend_ibias"

alterparam ibias_at = 0
alterparam ref_at = 50u
reset
tran 50n 200u
meas tran vpeak_ref max v(vout) from=0 to=200u
meas tran vend_ref find v(vout) at=200u
echo "vout_peak_ref_late = $&vpeak_ref"
echo "vout_end_ref_late = $&vend_ref"
.endc
.end
