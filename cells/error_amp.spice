* error_amp
.subckt error_amp vin vss ibias ref fb gate comp vout

* bias reference, 2 uA into the pin
* unit sink 4/1 hv at 2 uA, Vds,sat near 0.15 V
* Every mirror from IBIAS has 0.19 V of rppd in its source (96 kohm at 2 uA, one 48 kohm unit per
* 4 uA), so gm Rs is near 3 and the sinks' flicker noise drops by about 16 in power.
xmb0 ibias ibias sb0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb00 sb0 sb0m vss rppd w=0.5u l=92u
xrb01 sb0m vss vss rppd w=0.5u l=92u
xmb1 pb ibias sb1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb10 sb1 sb1m vss rppd w=0.5u l=92u
xrb11 sb1m vss vss rppd w=0.5u l=92u

* 2 uA source from VIN for the cascode gate stack
* 16/2 keeps the overdrive near 0.1 V, so xmp2 stays saturated at VIN 1.6 V, fast_hot
xmp1 pb pb vin vin sg13_hv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
xmp2 vcas pb vin vin sg13_hv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u

* cascode gate stack on the tail node
* replica of a cascode at its current density (2 uA in 1/8 of the width), so vcas - vrep equals Vgs of the cascodes
xmc1 vcas vcas vrep vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.762p ad=0.762p ps=6.66u pd=6.66u
* 75 kohm at 2 uA puts the lv drains 0.15 V over the tail at every corner and VIN
xrs vrep tail vss rppd w=0.5u l=146u

* tail: 8 uA, 3 uA for each side of the pair and 2 uA for the stack
* gm1 near 55 uS puts the no-load crossover well below the pole pair of the pass gate, VOUT and comp
xmt tail ibias st vss sg13_hv_nmos w=16u l=1u ng=4 as=4.88p ad=4.88p ps=35.5u pd=35.5u
xrt0 st vss vss rppd w=0.5u l=92u
xrt1 st vss vss rppd w=0.5u l=92u

* input pair, 10/2 in weak inversion, W x L of 20 um2 for an offset sigma near 1 mV
xm1 n1 fb tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm2 comp ref tail vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* cascode source sinks, 12 uA each, so each cascode carries 15 uA
xms1 n1 ibias ss1 vss sg13_hv_nmos w=24u l=1u ng=6 as=7.32p ad=7.32p ps=53.1u pd=53.1u
xrs10 ss1 vss vss rppd w=0.5u l=92u
xrs11 ss1 vss vss rppd w=0.5u l=92u
xrs12 ss1 vss vss rppd w=0.5u l=92u
xms2 comp ibias ss2 vss sg13_hv_nmos w=24u l=1u ng=6 as=7.32p ad=7.32p ps=53.1u pd=53.1u
xrs20 ss2 vss vss rppd w=0.5u l=92u
xrs21 ss2 vss vss rppd w=0.5u l=92u
xrs22 ss2 vss vss rppd w=0.5u l=92u

* cascodes, 20/0.5 at 15 uA: gm near 0.3 mS sets the local loop through Cc, and the narrow device keeps comp's capacitance low
xm3 d1 vcas n1 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.1p ad=6.1p ps=43.7u pd=43.7u
xm4 gate vcas comp vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.1p ad=6.1p ps=43.7u pd=43.7u

* mirror to VIN, so the pass gate follows the supply
* 48/1 keeps Vsg low at 15 uA, so the lv pair still has drain headroom at VIN 1.6 V, fast_hot
xm5 d1 d1 vin vin sg13_hv_pmos w=48u l=1u ng=4 as=10.9p ad=8.2p ps=60.8u pd=40.1u
xm6 gate d1 vin vin sg13_hv_pmos w=48u l=1u ng=4 as=10.9p ad=8.2p ps=60.8u pd=40.1u

* bleed, 16 uA from VOUT
* The clamp below adds a steady 25 uA, so VOUT always draws about 45 uA and the pass device keeps its gm at no load.
xmb2 vout ibias sbl vss sg13_hv_nmos w=32u l=1u ng=8 as=9.76p ad=9.76p ps=71u pd=71u
xrl0 sbl vss vss rppd w=0.5u l=92u
xrl1 sbl vss vss rppd w=0.5u l=92u
xrl2 sbl vss vss rppd w=0.5u l=92u
xrl3 sbl vss vss rppd w=0.5u l=92u

* overshoot clamp: a 1:3 pair on fb and REF whose small side is mirrored 25 times from VOUT to VSS
* At balance the small side carries a quarter of the 4 uA tail whatever the temperature, and 40 mV
* more on fb doubles the clamp current.
xqt qt ibias sq vss sg13_hv_nmos w=8u l=1u ng=2 as=2.44p ad=2.44p ps=17.8u pd=17.8u
xrq0 sq vss vss rppd w=0.5u l=92u
xq1 qd fb qt vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq2 vout ref qt vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqp1 qd qd vout vout sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 vss qd vout vout sg13_lv_pmos w=25u l=0.5u ng=5 as=7.6p ad=7.6p ps=55u pd=55u

* supply monitor: VIN x 11/20 against REF, so en rises near VIN 1.45 V
* Below that the amplifier has no headroom and its output side would pull the pass gate low.
xrd1 vin vdiv vss rhigh w=0.5u l=54u b=8
xrd2 vdiv vss vss rhigh w=0.5u l=54u b=10
xct ct ibias sc vss sg13_hv_nmos w=8u l=1u ng=2 as=2.44p ad=2.44p ps=17.8u pd=17.8u
xrc0 sc vss vss rppd w=0.5u l=92u
xc1 cd vdiv ct vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc2 en ref ct vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcp1 cd cd vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp2 en cd vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-up holding the pass device off below the monitor's threshold and without IBIAS
* 2.4 Mohm of rhigh (1.7 Mohm at bcs and 85 C) against 4 uA holds en within 0.2 V of VIN up to 3.6 V.
* 4/1 wins against the 15 uA output side at VIN 1.3 V, slow_cold.
xre en vss vss rhigh w=0.5u l=100u b=7
xmu gate en vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends error_amp
