sieldo error amplifier headroom at VIN 1.6 V
.include cells/sieldo.spice

* supply and inputs through their source impedances
vin vin_src 0 {vdd}
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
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
iload vout 0 dc 0

.nodeset v(vout)=1.2 v(xdut.fb)=0.8 v(xdut.gate)={vdd-0.8}

.control
* Vds - Vdsat of the pair, the cascodes, the stack source and the sinks, at no load and at 10 mA
* PSP gives both as magnitudes for either polarity.
* The device names need the schematic (signoff sim --schematic).

* no load
op
let m1_no_load = abs(@n.xdut.xamp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xamp.xm1.nsg13_lv_nmos[vdss])
echo "m1_margin_no_load_v = $&m1_no_load"
let m2_no_load = abs(@n.xdut.xamp.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xamp.xm2.nsg13_lv_nmos[vdss])
echo "m2_margin_no_load_v = $&m2_no_load"
let m3_no_load = abs(@n.xdut.xamp.xm3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xm3.nsg13_hv_nmos[vdss])
echo "m3_margin_no_load_v = $&m3_no_load"
let m4_no_load = abs(@n.xdut.xamp.xm4.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xm4.nsg13_hv_nmos[vdss])
echo "m4_margin_no_load_v = $&m4_no_load"
let mp2_no_load = abs(@n.xdut.xamp.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xmp2.nsg13_hv_pmos[vdss])
echo "mp2_margin_no_load_v = $&mp2_no_load"
let ms1_no_load = abs(@n.xdut.xamp.xms1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xms1.nsg13_hv_nmos[vdss])
echo "ms1_margin_no_load_v = $&ms1_no_load"
let ms2_no_load = abs(@n.xdut.xamp.xms2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xms2.nsg13_hv_nmos[vdss])
echo "ms2_margin_no_load_v = $&ms2_no_load"

* 10 mA
alter iload dc = 10m
op
let m1_full_load = abs(@n.xdut.xamp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xamp.xm1.nsg13_lv_nmos[vdss])
echo "m1_margin_full_load_v = $&m1_full_load"
let m2_full_load = abs(@n.xdut.xamp.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xamp.xm2.nsg13_lv_nmos[vdss])
echo "m2_margin_full_load_v = $&m2_full_load"
let m3_full_load = abs(@n.xdut.xamp.xm3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xm3.nsg13_hv_nmos[vdss])
echo "m3_margin_full_load_v = $&m3_full_load"
let m4_full_load = abs(@n.xdut.xamp.xm4.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xm4.nsg13_hv_nmos[vdss])
echo "m4_margin_full_load_v = $&m4_full_load"
let mp2_full_load = abs(@n.xdut.xamp.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xmp2.nsg13_hv_pmos[vdss])
echo "mp2_margin_full_load_v = $&mp2_full_load"
let ms1_full_load = abs(@n.xdut.xamp.xms1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xms1.nsg13_hv_nmos[vdss])
echo "ms1_margin_full_load_v = $&ms1_full_load"
let ms2_full_load = abs(@n.xdut.xamp.xms2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xms2.nsg13_hv_nmos[vdss])
echo "ms2_margin_full_load_v = $&ms2_full_load"
.endc
.end
