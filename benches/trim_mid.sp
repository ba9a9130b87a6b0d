sieldo with a TRIM pin at mid level
.include cells/sieldo.spice

* supply and inputs through their source impedances
vin vin_src 0 pwl(0 0 20u {vdd})
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* A floating TRIM input can rest anywhere, and half of VOUT is the worst level for its inverter.
* Code 16 until 120 us, then TRIM4 at 0.6 V until 220 us, then TRIM0 at 0.6 V with TRIM4 back high.
vt4 trim4_src 0 pwl(0 0 20u {vcore} 120u {vcore} 121u 0.6 220u 0.6 221u {vcore})
rt4 trim4_src trim4 1k
vt0 trim0_src 0 pwl(0 0 220u 0 221u 0.6)
rt0 trim0_src trim0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 1 mA core load
* The load comes on once VIN has reached its level, so it never drives the held output below VSS.
iload vout 0 pwl(0 0 20u 0 22u 1m)

.control
save v(vout) i(vin)
tran 50n 320u
meas tran vout_code16 avg v(vout) from=100u to=120u
meas tran vout_trim4_mid avg v(vout) from=200u to=220u
meas tran vout_trim0_mid avg v(vout) from=300u to=320u
meas tran iin_code16 avg i(vin) from=100u to=120u
meas tran iin_trim4 avg i(vin) from=200u to=220u
meas tran iin_trim0 avg i(vin) from=300u to=320u
let extra_trim4_ua = (iin_code16 - iin_trim4) * 1e6
let extra_trim0_ua = (iin_code16 - iin_trim0) * 1e6
echo "extra_trim4_ua = $&extra_trim4_ua"
echo "extra_trim0_ua = $&extra_trim0_ua"
.endc
.end
