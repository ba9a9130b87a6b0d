* sieldo
.subckt sieldo vin vss vout ref ibias trim0 trim1 trim2 trim3 trim4
xamp vin vss ibias ref fb gate comp vout error_amp
xcc comp vout comp_cap
xpass vin gate vout pass_device
xdiv vout vss fb trim0 trim1 trim2 trim3 trim4 trim_divider
xco vout vss output_cap

* routes between the blocks, from the floorplan
* comp: 60 um of Metal2 from the amplifier to the Cc top plate
cw_comp comp vss 30f
* fb: 80 um of Metal2 from the selector to the input gate
cw_fb fb vss 20f
.ends sieldo
