* output_cap
.subckt output_cap vout vss
* 100 pF as sixteen 6.28 pF squares of 64.7 um
xc1 vout vss cap_cmim w=64.7u l=64.7u
xc2 vout vss cap_cmim w=64.7u l=64.7u
xc3 vout vss cap_cmim w=64.7u l=64.7u
xc4 vout vss cap_cmim w=64.7u l=64.7u
xc5 vout vss cap_cmim w=64.7u l=64.7u
xc6 vout vss cap_cmim w=64.7u l=64.7u
xc7 vout vss cap_cmim w=64.7u l=64.7u
xc8 vout vss cap_cmim w=64.7u l=64.7u
xc9 vout vss cap_cmim w=64.7u l=64.7u
xc10 vout vss cap_cmim w=64.7u l=64.7u
xc11 vout vss cap_cmim w=64.7u l=64.7u
xc12 vout vss cap_cmim w=64.7u l=64.7u
xc13 vout vss cap_cmim w=64.7u l=64.7u
xc14 vout vss cap_cmim w=64.7u l=64.7u
xc15 vout vss cap_cmim w=64.7u l=64.7u
xc16 vout vss cap_cmim w=64.7u l=64.7u

* wire load of the VOUT bus across the array
cw_vout vout vss 0.5p
.ends output_cap
