* pass_device
.subckt pass_device vin gate vout

* 6 mm at L = 0.4 um: 10 mA at VIN 1.6 V, slow_cold, with Vsg near 0.95 V
* fifteen groups of forty 10 um fingers, drain shared between finger pairs
xp1 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp2 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp3 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp4 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp5 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp6 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp7 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp8 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp9 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp10 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp11 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp12 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp13 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp14 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u
xp15 vout gate vin vin sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=436u pd=415u

* wire loads of the gate bus and the VOUT strap
cw_gate gate vin 0.3p
cw_vout vout vin 0.2p
.ends pass_device
