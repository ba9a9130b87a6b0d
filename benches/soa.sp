sieldo safe operating area
.include cells/sieldo.spice

* Turn on the kit's own over-voltage warnings.
.param SWSOA=1
.option warn=1 maxwarns=100000

* VIN from 0 to the corner's supply in 10 us
vin vin_src 0 pwl(0 0 10u {vdd})
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* TRIM4 follows the core supply, which rises with VIN
vcore core 0 pwl(0 0 10u {vcore})
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 0.1 mA, then a 10 mA step, after start-up
iload vout 0 pwl(0 0 10u 0 20u 0.1m 60u 0.1m 61u 10m 90u 10m 91u 0.1m)

.control
save v(vout)
tran 20n 120u
meas tran vend avg v(vout) from=110u to=120u
.endc
.end
