sieldo loop stability at light loads with Tian's probe at the pass gate

* feed the supply and inputs through their source impedances
vin vin_src 0 dc {vdd}
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* drive mid code 10000 from the core supply
vcore core 0 {vcore}
rt4 core trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* wire the leaf blocks as the top level does
* The pass-gate net is split here because the main loop and the local loop through Cc both cross it, while a break in fb would miss the local loop.
xamp vin 0 ibias ref fb gate_amp comp vout error_amp
xcc comp vout comp_cap
xpass vin gate vout pass_device
xdiv vout 0 fb trim0 trim1 trim2 trim3 trim4 trim_divider
xco vout 0 output_cap
cw_comp comp 0 30f
cw_fb fb 0 20f

* break the gate net with Tian's probe
vprobe gate_amp gate dc 0 ac 0
iprobe 0 gate dc 0 ac 0

* load current, nothing at 0 mA, set for each case below
iload vout 0 dc 0

* Start the operating point near regulation. Without these hints gmin stepping through the 600 divider units runs for many minutes.
.nodeset v(vout)=1.2 v(fb)=0.8 v(gate)={vdd-0.8} v(gate_amp)={vdd-0.8}

.control
set wr_singlescale
set wr_vecnames
save vout gate_amp gate vprobe#branch

* list the load cases for the measurement script
* Keep two values or more in each compose, because one value makes a scalar that ngspice refuses to index.
set cases = ( light_load mid_load )
compose load_currents values 100u 1m
echo $cases > tian_cases.txt

* Keep the counter in the constants plot by creating it before the first analysis, because a vector made later is lost with its plot.
let case_index = 0

foreach case $cases
  * set the load and check the operating point
  alter @iload[dc] = load_currents[case_index]
  op
  let vout_{$case} = v(vout)
  echo "vout_{$case} = $&vout"
  print vout_{$case} > tian_{$case}_op.txt

  * inject voltage in series
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 1 1g
  wrdata tian_{$case}_voltage.dat v(gate_amp) v(gate)

  * inject current into the pass side
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 1 1g
  wrdata tian_{$case}_current.dat i(vprobe)

  let case_index = case_index + 1
end
.endc
.end
