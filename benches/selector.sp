sieldo trim selector path and fb pole
.csparam trim_high = {vcore}

* supply and inputs through their source impedances
vin vin_src 0 {vdd}
rin vin_src vin 0.5
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* VOUT, set per code in the control block
vvout vout_src 0 dc 1.2 ac 0
rvout vout_src vout 10

* trim pins from the core supply, set per code in the control block
vt0 trim0_src 0 0
vt1 trim1_src 0 0
vt2 trim2_src 0 0
vt3 trim3_src 0 0
vt4 trim4_src 0 0
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rt3 trim3_src trim3 1k
rt4 trim4_src trim4 1k

* divider and the amplifier whose input pair loads fb
* The pass device is left out. With VOUT forced the loop is open, so the amplifier output rests at a rail and could turn the pass device on into the VOUT source.
xdiv vout 0 fb trim0 trim1 trim2 trim3 trim4 trim_divider
xamp vin 0 ibias ref fb gate comp vout error_amp
xcc comp vout comp_cap

* test current into fb, switched on by the control block
ifb 0 fb dc 0 ac 0

.control
setplot const
let path_res = vector(32)
let rthev = vector(32)
let fb_cap = vector(32)
let time_constant = vector(32)
let probe_freq = 10k
define trim_bit(value, weight) floor(value / weight) - 2 * floor(value / (2 * weight))

* Hold VOUT where the closed loop puts it for each code, 0.8 V x 600 / (416 - code).
* At a fixed 1.2 V the input pair is steered by up to 32 mV and its gate capacitance moves by a fifth.
define loop_vout(value) 0.8 * 600 / (416 - value)

* measure every code with 1 A of AC into fb
alter ifb acmag = 1
let code = 0
while code < 32
  alter vt4 dc = trim_high * trim_bit(code, 16)
  alter vt3 dc = trim_high * trim_bit(code, 8)
  alter vt2 dc = trim_high * trim_bit(code, 4)
  alter vt1 dc = trim_high * trim_bit(code, 2)
  alter vt0 dc = trim_high * trim_bit(code, 1)
  alter vvout dc = loop_vout(code)
  ac lin 1 $&probe_freq $&probe_freq
  let tap_voltage = v(xdiv.tap$&code)
  let path_res[code] = real(v(fb) - tap_voltage)
  let rthev[code] = real(tap_voltage)
  let fb_cap[code] = imag(1 / v(fb)) / (2 * pi * probe_freq)
  let time_constant[code] = (path_res[code] + rthev[code]) * fb_cap[code]
  let code = code + 1
end

* find the slowest code
setplot const
let worst = 0
let code = 1
while code < 32
  if time_constant[code] > time_constant[worst]
    let worst = code
  end
  let code = code + 1
end
let path_res_kohm = path_res[worst] / 1k
let rthev_kohm = rthev[worst] / 1k
let fb_cap_ff = fb_cap[worst] / 1f
let path_res_max_kohm = vecmax(path_res) / 1k
let fb_pole_rc_mhz = 1 / (2 * pi * time_constant[worst]) / 1meg
echo "worst_code = $&worst"
echo "path_res_kohm = $&path_res_kohm"
echo "path_res_max_kohm = $&path_res_max_kohm"
echo "rthev_kohm = $&rthev_kohm"
echo "fb_cap_ff = $&fb_cap_ff"
echo "fb_pole_rc_mhz = $&fb_pole_rc_mhz"

* measure how far the transfer from VOUT to fb leaves its DC value at that code
* The feed-forward capacitor holds it near the divider ratio, so no -3 dB point is expected below 100 MHz.
alter vt4 dc = trim_high * trim_bit(worst, 16)
alter vt3 dc = trim_high * trim_bit(worst, 8)
alter vt2 dc = trim_high * trim_bit(worst, 4)
alter vt1 dc = trim_high * trim_bit(worst, 2)
alter vt0 dc = trim_high * trim_bit(worst, 1)
alter vvout dc = loop_vout(worst)
alter ifb acmag = 0
alter vvout acmag = 1
ac dec 50 10k 100meg
let transfer_db = db(v(fb) / v(vout))
let fb_transfer_dev_db = vecmax(abs(transfer_db - transfer_db[0]))
echo "fb_transfer_dev_db = $&fb_transfer_dev_db"

* compare the noise at fb with the thermal noise of its resistance
* A ratio near 1 shows that the rppd units are noisy. With silent units only the switches would be heard, near 0.5.
noise v(fb) vvout lin 1 $&probe_freq $&probe_freq
let johnson_density = sqrt(4 * boltz * ($temp + 273.15) * (path_res[worst] + rthev[worst]))
let fb_noise_nv_rthz = onoise_spectrum / 1n
let fb_noise_ratio = onoise_spectrum / johnson_density
echo "fb_noise_nv_rthz = $&fb_noise_nv_rthz"
echo "fb_noise_ratio = $&fb_noise_ratio"

* keep the table of every code in the run folder
setplot new
let code = vector(32)
let path_res_ohm = const.path_res
let rthev_ohm = const.rthev
let fb_cap_f = const.fb_cap
setscale code
set wr_vecnames
wrdata selector_codes.txt path_res_ohm rthev_ohm fb_cap_f
.endc
.end
