comp_cap value against the kit's cap_cmim

* VOUT driven, comp held at AC ground through an ammeter
vout vout 0 dc 1.2 ac 1
vsense comp 0 dc 0.6
xdut comp vout comp_cap

* reference device of the design size, driven the same way
vref_out ref_bottom 0 dc 1.2 ac 1
vref_sense ref_top 0 dc 0.6
xref ref_top ref_bottom cap_cmim w=62.2u l=62.2u

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let cc = abs(i(vsense)) / omega
let cref = abs(i(vref_sense)) / omega
let cc_pf = real(cc) * 1e12
let cref_pf = real(cref) * 1e12
let cc_error_pct = (real(cc) / real(cref) - 1) * 100
echo "cc_pf = $&cc_pf"
echo "cref_pf = $&cref_pf"
echo "cc_error_pct = $&cc_error_pct"
.endc
.end
