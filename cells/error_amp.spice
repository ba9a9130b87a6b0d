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
* At balance the small side carries a quarter of the 4 uA tail whatever the temperature. The pair
* runs at W/L of 4 in weak inversion, so its current turns sharply for the class-AB sense below.
xqt qt ibias sq vss sg13_hv_nmos w=8u l=1u ng=2 as=2.44p ad=2.44p ps=17.8u pd=17.8u
xrq0 sq vss vss rppd w=0.5u l=92u
xq1 qd fb qt vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq2 vout ref qt vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xqp1 qd qd vout vout sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 vss qd vout vout sg13_lv_pmos w=25u l=0.5u ng=5 as=7.6p ad=7.6p ps=55u pd=55u

* class-AB pull-up: 4/3 of the clamp's small side against 2 uA from IBIAS, the excess times 20 into the
* pass gate. At balance the copy carries 1.33 uA, so ab rests near the sink's source and the pull-up
* is off. It trips where the small side passes 1.5 uA, and xapb keeps pu at VIN until xao passes 0.25 uA.
xqp3 ab qd vout vout sg13_lv_pmos w=1.33u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.34u pd=3.34u
xar ab ibias sar vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrar0 sar sarm vss rppd w=0.5u l=92u
xrar1 sarm vss vss rppd w=0.5u l=92u
xad ab ab vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xao pu ab vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.88p ad=4.88p ps=35.5u pd=35.5u
xapd pu pu vin vin sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xapu gate pu vin vin sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* a gain of 40 cut the release overshoot no further and doubled the dip after it
xapb pu pb vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* supply monitor: VIN x 11/20 against REF, so en rises near VIN 1.45 V
* Below that the amplifier has no headroom and its output side would pull the pass gate low.
xrd0 vin vtop vss rhigh w=0.5u l=54u b=1
xrd1 vtop vdiv vss rhigh w=0.5u l=54u b=6
xrd2 vdiv vss vss rhigh w=0.5u l=54u b=10
xct ct ibias sc vss sg13_hv_nmos w=8u l=1u ng=2 as=2.44p ad=2.44p ps=17.8u pd=17.8u
xrc0 sc vss vss rppd w=0.5u l=92u
xc1 cd vdiv ct vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc2 en ref ct vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcp1 cd cd vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp2 en cd vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hysteresis: enb is en inverted, so once released xhy shorts the top two segments and the divider
* becomes 11/18; the monitor then holds down to VIN 1.31 V, 0.14 V under its release, which covers
* a 10 mA load's drop in a cell of up to about 10 ohm
xib enb en vin vin sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xhy vtop enb vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* enb rests on two PMOS diodes under VIN, so xhy never sees more than about 2 V
xrb enb vss vss rhigh w=0.5u l=100u b=7
xeb1 eb1 eb1 vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeb2 enb enb eb1 vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* en rests on enlo without IBIAS
xre en enlo vss rhigh w=0.5u l=100u b=7
* gate capacitance of 0.25 pF on en is a short deglitch: the monitor's 4 uA moves it by about 0.15 V in 10 ns
xce vss en vss vss sg13_hv_nmos w=10u l=5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* pull-up holding the pass device off below the monitor's threshold and without IBIAS
* Its gate en2 is enb inverted, so the switch moves only after the hysteresis has: on release the
* divider is already 11/18 when the load starts to draw, and at cut-off it is 11/20 before VOUT falls.
xi2 en2 enb vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xre2 en2 enlo vss rhigh w=0.5u l=100u b=7
* 16/0.5 overrides the amplifier's pull-down at the monitor's cut-off, so VOUT falls at once.
xmu gate en2 vin vin sg13_hv_pmos w=16u l=0.5u ng=4 as=5.44p ad=4.0p ps=35.4u pd=20.0u

* low rail of en: two PMOS diodes under VIN, so without IBIAS the switch sees about 2 V, not all of VIN
* Below VIN of about 2 V the diodes are off and enlo rests at VSS through its rhigh.
xrel enlo vss vss rhigh w=0.5u l=100u b=7
xel1 el1 el1 vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xel2 enlo enlo el1 vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends error_amp
