sieldo brown-out
.include cells/sieldo.spice

* ramp a cell of 5 ohm from 2.0 V down through the supply monitor's threshold and back
* The cell rises from 0 V first, so the regulating state comes from the transient and not from an
* operating point at 2 V. benches/brownout.py takes the regulated level from the first 40 us of
* the record, so the record starts at 200 us and the cell leaves 2.0 V at 250 us. It passes
* 1.55 to 1.25 V, where the monitor cuts off and releases, at 3 V/ms each way (100 us), which is
* still slow to a loop that settles in microseconds.
vcell cell 0 pwl(0 0 20u 2.0 250u 2.0 350u 1.55 450u 1.25 550u 1.25 650u 1.55 750u 2.0 900u 2.0)
rcell cell vin 5
* 1 nF of decoupling at the pin, as every supply pin has. Without it the step of the load current
* at cut-off stopped the transient with timestep too small at slow_cold.
cpin vin 0 1n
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

* 10 mA core load at 1.2 V
rload vout 0 120

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

* step up to 0.2 us
* With 1 us steps the cut-off stopped with timestep too small at typical and slow_cold on the
* extracted core, and with 0.5 us steps at fast_hot on the 3 V/ms ramp.
tran 100n 900u 200u 0.2u
wrdata brownout.dat v(vin) v(vout)
.endc
.end
