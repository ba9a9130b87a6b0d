sieldo error amplifier gm, block alone

* supply, bias and reference through their source impedances
vin vin_src 0 {vdd}
rin vin_src vin 0.5
iib vin ibias 2u
rib vin ibias 100meg
vref ref_src 0 0.8 ac 1
rref ref_src ref 1k

* fb at balance through the divider's Thevenin resistance
vfb fb_src 0 0.8
rfb fb_src fb 44k

* VOUT held at 1.2 V, with Cc to comp as in the loop and an ammeter in series
vout vout_src 0 1.2 ac 0
rout vout_src vout 0.5
vsense vout ccb 0
xcc comp ccb cap_cmim w=62.2u l=62.2u

* Hold the pass gate at a regulation level, so its source current is the amplifier's output current.
vgate gate 0 {vdd - 0.9}


xamp vin 0 ibias ref fb gate comp vout error_amp

.control
save all
op

* gm1: short-circuit output current per volt on REF at 1 kHz
ac lin 1 1k 1k
let gm1 = abs(i(vgate)) / abs(v(ref))
let gm1_us = gm1 * 1e6
echo "gm1_us = $&gm1_us"

* gmc: conductance seen into comp through Cc
alter @vref[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let gmc = abs(i(vsense)) / abs(v(comp))
let gmc_us = gmc * 1e6
echo "gmc_us = $&gmc_us"
let gmc_over_gm1 = gmc_us / ac1.gm1_us
echo "gmc_over_gm1 = $&gmc_over_gm1"
.endc
.end
