sieldo supply rejection
.include cells/sieldo.spice

* supply with the ripple source in series, inputs through their source impedances
vin vin_src 0 {vdd} ac 1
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

* 10 mA load
iload vout 0 10m

* Start the operating point near regulation, because plain gmin and source stepping stall on the closed loop.
.nodeset v(vout)=1.2 v(xdut.fb)=0.8 v(xdut.gate)={vdd - 1.0}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
op
let vout_dc = v(vout)
echo "vout_dc = $&vout_dc"

* Print a failing rejection as well when VOUT is more than 2% off, because an operating point
* out of regulation can read as an excellent rejection.
if abs(vout_dc - 1.2) > 0.024
  echo "psr_10k_db = 0"
end

ac dec 20 100 10meg
wrdata psr_vout.dat v(vout)
let psr_db = -vdb(vout)
meas ac psr_10k_db find psr_db at=10k
meas ac psr_1k_db find psr_db at=1k
meas ac psr_100k_db find psr_db at=100k
meas ac psr_1m_db find psr_db at=1meg
meas ac psr_worst_db min psr_db from=100 to=10meg
.endc
.end
