* comp_cap
.subckt comp_cap comp vout
* 5.8 pF at 1.5 fF/um2 keeps 50 deg at 10 mA with the class-AB sense on the clamp, and 57 deg at no load
* top plate on comp, bottom plate and its substrate load on VOUT
xc1 comp vout cap_cmim w=62.2u l=62.2u
.ends comp_cap
