sieldo output noise
.include cells/sieldo.spice

* supply and inputs; the reference and its series resistor are noiseless
vin vin_src 0 {vdd}
rin vin_src vin 0.5
vref ref_src 0 0.8 ac 1
rref ref_src ref 1k noisy=0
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
op
let vout_dc = v(vout)
echo "vout_dc = $&vout_dc"

* Print a failing noise figure as well when VOUT is more than 2% off, because an operating
* point out of regulation can read as a quiet output.
if abs(vout_dc - 1.2) > 0.024
  echo "vout_noise_uvrms = 1e6"
end

noise v(vout) vref dec 20 10 100k 1
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
setplot noise2
let vout_noise_uvrms = onoise_total * 1e6
echo "vout_noise_uvrms = $&vout_noise_uvrms"

* list every source for the divider check
print all > noise_sources.txt
.endc
.end
