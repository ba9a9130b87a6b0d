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
* replica of a cascode at its current density (2 uA in 1/8 of the width), so vcas - vrep equals Vgs of the cascodes
xmc1 vcas vcas vrep vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.762p ad=0.762p ps=6.66u pd=6.66u
* 75 kohm at 2 uA puts the lv drains 0.15 V over the tail at every corner and VIN
xrs vrep tail vss rppd w=0.5u l=146u

* tail: 10 uA, 4 uA for each side of the pair and 2 uA for the stack
* A small pair current leaves the cascode sinks most of each cascode's 16 uA, which keeps the local loop through Cc stable at 10 mA.
xmt tail ibias vss vss sg13_hv_nmos w=20u l=1u ng=5 as=6.1p ad=6.1p ps=44.4u pd=44.4u

* input pair, 4 uA each, 10/2 in weak inversion for gm near 75 uS and W x L of 20 um2 for offset
xm1 n1 fb tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm2 comp ref tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* cascode source sinks, 12 uA each, so each cascode carries 16 uA
xms1 n1 ibias vss vss sg13_hv_nmos w=24u l=1u ng=6 as=7.32p ad=7.32p ps=53.1u pd=53.1u
xms2 comp ibias vss vss sg13_hv_nmos w=24u l=1u ng=6 as=7.32p ad=7.32p ps=53.1u pd=53.1u

* cascodes, 20/0.5 at 16 uA: gm near 0.3 mS sets the local loop through Cc, and the narrow device keeps comp's capacitance low
xm3 d1 vcas n1 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.1p ad=6.1p ps=43.7u pd=43.7u
xm4 gate vcas comp vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.1p ad=6.1p ps=43.7u pd=43.7u

* mirror to VIN, so the pass gate follows the supply
* 48/1 keeps Vsg low at 16 uA, so the lv pair still has drain headroom at VIN 1.6 V, fast_hot
xm5 d1 d1 vin vin sg13_hv_pmos w=48u l=1u ng=4 as=10.9p ad=8.2p ps=60.8u pd=40.1u
xm6 gate d1 vin vin sg13_hv_pmos w=48u l=1u ng=4 as=10.9p ad=8.2p ps=60.8u pd=40.1u

* bleed: 32 uA from VOUT keeps the pass device's gm up at no load and the idle current under 100 uA
xmb2 vout ibias vss vss sg13_hv_nmos w=64u l=1u ng=16 as=19.5p ad=19.5p ps=140u pd=140u

* pull-up holding the pass device off without IBIAS
* en sits near VIN while IBIAS flows and falls to VSS through xre when it does not, so xmu is either firmly off or firmly on.
* 2.4 Mohm of rhigh (1.8 Mohm at its low corner) lets the 2 uA from xmp4 hold en within 0.3 V of VIN up to 3.6 V.
xmp4 en pb vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xre en vss vss rhigh w=0.5u l=100u b=7
xmu gate en vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw_comp comp vss 30f
.ends error_amp
