sieldo safe operating area
.include cells/sieldo.spice

* Turn on the kit's own over-voltage warnings.
.param SWSOA=1
.option warn=1 maxwarns=100000

* IBIAS and load levels, changed between the analyses
.param ibias_start = 1 ibias_end = 1 light = 0.1m heavy = 10m ref_level = 0.8

* VIN from 0 to the corner's supply in 10 us
vin vin_src 0 pwl(0 0 10u {vdd})
rin vin_src vin 0.5

* Model the chip's reference on the same cell. REF follows VIN up to 0.8 V, and IBIAS reaches
* the pin only through an hv PMOS mirror from VIN, so it needs VIN headroom.
bref ref_src 0 v = min({ref_level}, max(v(vin) - 0.3, 0))
rref ref_src ref 1k
iset bias_set 0 pwl(0 {2u * ibias_start} 50u {2u * ibias_start} 55u {2u * ibias_end})
xmset bias_set bias_set vin vin sg13_hv_pmos w=10u l=4u
xmib ibias bias_set vin vin sg13_hv_pmos w=10u l=4u

* TRIM4 follows the core supply, which rises with VIN
vcore core 0 pwl(0 0 10u {vcore})
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 0.1 mA, then a 10 mA step, after start-up
iload vout 0 pwl(0 0 10u 0 20u {light} 60u {light} 61u {heavy} 90u {heavy} 91u {light})

* Mark each case in the log, because soa_list.py assigns every warning to the case above it.
.control
save v(vout)
echo "soa case: regulation"
tran 20n 120u
meas tran vend avg v(vout) from=110u to=120u

* IBIAS at zero with no load, held for 90 us
alterparam ibias_start = 0
alterparam ibias_end = 0
alterparam light = 0
alterparam heavy = 0
reset
echo "soa case: ibias_zero"
tran 20n 100u
meas tran vend_ibias_zero avg v(vout) from=90u to=100u

* IBIAS from 50 us with no load, held for 95 us after
alterparam ibias_end = 1
reset
echo "soa case: ibias_late"
tran 20n 150u
meas tran vend_ibias_late avg v(vout) from=140u to=150u

* REF held at 0 V, then at 0.6 V, with IBIAS on and no load
alterparam ibias_start = 1
alterparam ibias_end = 1
alterparam ref_level = 0
reset
echo "soa case: ref_zero"
tran 20n 100u
meas tran vend_ref_zero avg v(vout) from=90u to=100u

alterparam ref_level = 0.6
reset
echo "soa case: ref_low"
tran 20n 100u
meas tran vend_ref_low avg v(vout) from=90u to=100u
.endc
.end
