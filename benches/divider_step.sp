trim_divider output step between adjacent codes with VOUT forced

* VOUT forced through a small source resistance
vvout vout_src 0 1.2
rvout vout_src vout 10

* TRIM pins from the core supply, set for each code below
.csparam vcore = {vcore}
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

xdiv vout 0 fb trim0 trim1 trim2 trim3 trim4 trim_divider

* one input gate of the error amplifier on fb, channel held at the tail's level
vtail tail 0 0.3
xload tail fb tail 0 sg13_lv_nmos w=10u l=2u ng=2

.control
save v(fb)

* Every operating point starts with gmin stepping, because at slow_cold the direct solve runs out of
* iterations at every code.
option noopiter

* settled fb of every code from its own operating point
* The block is static with VOUT forced, so an operating point is the level that a long hold settles to.
let fb_code = vector(32)
let code = 0
while code < 32
  let rest = code
  let level = (rest - 2 * floor(rest / 2)) * vcore
  alter vt0 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vcore
  alter vt1 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vcore
  alter vt2 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vcore
  alter vt3 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vcore
  alter vt4 dc = level
  op
  let fb_code[code] = v(fb)
  let code = code + 1
end

* the closed loop holds fb at 0.8 V, so it scales VOUT by 0.8 V over fb
let vout_code = 0.8 * 1.2 / fb_code
let max_step_pct = 0
let code = 0
while code < 31
  let step_pct = abs(vout_code[code + 1] / vout_code[code] - 1) * 100
  if step_pct > max_step_pct
    let max_step_pct = step_pct
  end
  let code = code + 1
end
let range_up_pct = (vout_code[31] / vout_code[16] - 1) * 100
let range_down_pct = (1 - vout_code[0] / vout_code[16]) * 100
let vout_code16 = vout_code[16]
echo "vout_code16 = $&vout_code16"
echo "max_step_pct = $&max_step_pct"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
.endc
.end
