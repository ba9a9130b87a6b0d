sieldo loop stability with Tian's probe at the pass gate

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

* load current, nothing at 0 mA
iload vout 0 dc 0

* Start the operating point near regulation. Without these hints gmin stepping through the 600 divider units runs for many minutes.
.nodeset v(vout)=1.2 v(fb)=0.8 v(gate)={vdd-0.8} v(gate_amp)={vdd-0.8}

.control
set wr_singlescale
set wr_vecnames
save vout gate_amp gate vprobe#branch

* measure at no load
op
let vout_no_load = v(vout)
echo "vout_no_load = $&vout_no_load"
print vout_no_load > tian_no_load_op.txt

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1 1g
wrdata tian_no_load_voltage.dat v(gate_amp) v(gate)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g
wrdata tian_no_load_current.dat i(vprobe)

* measure at 10 mA
alter @iload[dc] = 10m
op
let vout_full_load = v(vout)
echo "vout_full_load = $&vout_full_load"
print vout_full_load > tian_full_load_op.txt

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1 1g
wrdata tian_full_load_voltage.dat v(gate_amp) v(gate)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g
wrdata tian_full_load_current.dat i(vprobe)
.endc
.end
