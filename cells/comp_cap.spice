* comp_cap
.subckt comp_cap comp vout
* 15 pF at 1.5 fF/um2; top plate on comp, bottom plate and its substrate load on VOUT
xc1 comp vout cap_cmim w=100u l=100u
.ends comp_cap
