sieldo start-up with IBIAS or REF late
.include cells/sieldo.spice

* VIN up in 10 us, and a late input switched on from 50 to 55 us
.param ref_start = 1 ibias_start = 0 ibias_other = 0
vin vin_src 0 pwl(0 0 10u {vdd})
rin vin_src vin 0.5

* Model the chip's reference on the same cell. REF follows VIN up to 0.8 V, and IBIAS reaches
* the pin only through an hv PMOS mirror from VIN, so it needs VIN headroom.
vref_on ref_on 0 pwl(0 {ref_start} 50u {ref_start} 55u 1)
bref ref_src 0 v = min(0.8, max(v(vin) - 0.3, 0)) * v(ref_on)
rref ref_src ref 1k
iset bias_set 0 pwl(0 {2u * ibias_start} 50u {2u * ibias_start} 55u {2u * (1 - ibias_other)})
xmset bias_set bias_set vin vin sg13_hv_pmos w=10u l=4u
xmib ibias bias_set vin vin sg13_hv_pmos w=10u l=4u

* Feed IBIAS from another domain in the last run only. It is present before VIN, which no
* mirror from VIN can do.
iother 0 ibias {2u * ibias_other}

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

* IBIAS at 50 us
tran 50n 200u
meas tran vpeak_ibias max v(vout) from=0 to=200u
meas tran vend_ibias find v(vout) at=200u
echo "vout_peak_ibias_late = $&vpeak_ibias"
echo "vout_end_ibias_late = $&vend_ibias"

* REF at 50 us
alterparam ibias_start = 1
alterparam ref_start = 0
reset
tran 50n 200u
meas tran vpeak_ref max v(vout) from=0 to=200u
meas tran vend_ref find v(vout) at=200u
echo "vout_peak_ref_late = $&vpeak_ref"
echo "vout_end_ref_late = $&vend_ref"

* REF at 50 us, IBIAS from another domain from the start
alterparam ibias_start = 0
alterparam ibias_other = 1
reset
tran 50n 200u
meas tran vpeak_other max v(vout) from=0 to=200u
meas tran vend_other find v(vout) at=200u
echo "vout_peak_ibias_before_vin = $&vpeak_other"
echo "vout_end_ibias_before_vin = $&vend_other"
.endc
.end
