* error_amp
.subckt error_amp vin vss ibias ref fb gate comp vout

* bias reference, 2 uA into the pin
* unit sink 4/1 hv: 2 uA each, Vds,sat near 0.15 V so the 0.42 V tail node at slow_cold keeps it saturated
xmb0 ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1 pb ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2 uA source from VIN for the cascode gate stack
xmp1 pb pb vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 vcas pb vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate stack on the tail node
* replica of a cascode at its current density (1/8 width), so vcas - vrep equals Vgs of the cascodes
xmc1 vcas vcas vrep vss sg13_hv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u
* 75 kohm at 2 uA puts the lv drains 0.15 V over the tail at every corner and VIN
xrs vrep tail vss rppd w=0.5u l=146u

* tail: 18 uA, of which 2 uA is the stack's current
xmt tail ibias vss vss sg13_hv_nmos w=36u l=1u ng=9 as=10.9p ad=10.9p ps=73.4u pd=73.4u

* input pair, 8 uA each, 10/2 for gm near 150 uS in moderate inversion and W x L of 20 um2
xm1 n1 fb tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm2 comp ref tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* cascode source sinks, 8 uA each, so each cascode carries 16 uA
xms1 n1 ibias vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.9p ad=4.9p ps=33u pd=33u
xms2 comp ibias vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.9p ad=4.9p ps=33u pd=33u

* cascodes, 60/0.5 for gm near 0.35 mS at 16 uA; Cc returns into comp
xm3 d1 vcas n1 vss sg13_hv_nmos w=60u l=0.5u ng=8 as=18.4p ad=17.1p ps=105u pd=91u
xm4 gate vcas comp vss sg13_hv_nmos w=60u l=0.5u ng=8 as=18.4p ad=17.1p ps=105u pd=91u

* mirror to VIN, so the pass gate follows the supply
xm5 d1 d1 vin vin sg13_hv_pmos w=16u l=2u ng=2 as=5.4p ad=3.0p ps=34.7u pd=17.5u
xm6 gate d1 vin vin sg13_hv_pmos w=16u l=2u ng=2 as=5.4p ad=3.0p ps=34.7u pd=17.5u

* bleed: 40 uA from VOUT keeps the pass device's gm up at no load
xmb2 vout ibias vss vss sg13_hv_nmos w=80u l=1u ng=20 as=24.5p ad=24.5p ps=165u pd=165u

* pull-up holding the pass device off without IBIAS
* Eight long devices in series keep it near 0.15 uA at VIN 3.6 V, so its share of the input offset stays under 1 mV.
xmu1 gate vout u1 vin sg13_hv_pmos w=0.3u l=10u
xmu2 u1 vout u2 vin sg13_hv_pmos w=0.3u l=10u
xmu3 u2 vout u3 vin sg13_hv_pmos w=0.3u l=10u
xmu4 u3 vout u4 vin sg13_hv_pmos w=0.3u l=10u
xmu5 u4 vout u5 vin sg13_hv_pmos w=0.3u l=10u
xmu6 u5 vout u6 vin sg13_hv_pmos w=0.3u l=10u
xmu7 u6 vout u7 vin sg13_hv_pmos w=0.3u l=10u
xmu8 u7 vout vin vin sg13_hv_pmos w=0.3u l=10u

* wire loads
cw_comp comp vss 30f
.ends error_amp
