sieldo quiescent current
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

* no load on VOUT
xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* Take the idle current from a settled transient, because a failed operating point turns silently into a transient one.
.control
save v(vout) i(vin)
tran 50n 200u
meas tran iq avg i(vin) from=180u to=200u
meas tran vidle avg v(vout) from=180u to=200u
let iq_ua = -iq * 1e6
echo "iq_ua = $&iq_ua"
echo "vout_idle = $&vidle"
.endc
.end
