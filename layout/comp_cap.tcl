# comp_cap layout

load comp_cap -force
box values 0 0 0 0

# draw the 62.2 um square MIM with no guard ring
set parameters [dict merge [sg13g2::cap_cmim_defaults] {w 62.2 l 62.2 nx 1 ny 1 doports 0}]
sg13g2::cap_cmim_draw $parameters

# label the top plate on TopMetal1 and the bottom plate on Metal5
box values -1um -1um 1um 1um
label comp c m6
port make 1
box values 31.5um -1um 31.6um 1um
label vout c m5
port make 2

select top cell
save comp_cap
gds write comp_cap.gds
quit -noprompt
