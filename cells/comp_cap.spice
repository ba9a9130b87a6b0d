* comp_cap
.subckt comp_cap comp vout
* 6.5 pF at 1.5 fF/um2 sets the local loop's crossover near 25 MHz at 10 mA with 45 deg left in the main loop at no load
* top plate on comp, bottom plate and its substrate load on VOUT
xc1 comp vout cap_cmim w=65.8u l=65.8u
.ends comp_cap
