trim_divider output step between adjacent codes with VOUT forced

* code timing
.param settle_time = 2u
.param code_time = 1u
.csparam settle_time = {settle_time}
.csparam code_time = {code_time}

* VOUT forced through a small source resistance
vvout vout_src 0 1.2
rvout vout_src vout 10

* count codes 0 to 31 from the core supply
* Code 0 holds while the inverters settle, and every later code holds for code_time.
vt0 trim0_src 0 pulse(0 {vcore} {settle_time} 100n 100n {code_time - 100n} {2 * code_time})
vt1 trim1_src 0 pulse(0 {vcore} {settle_time + code_time} 100n 100n {2 * code_time - 100n} {4 * code_time})
vt2 trim2_src 0 pulse(0 {vcore} {settle_time + 3 * code_time} 100n 100n {4 * code_time - 100n} {8 * code_time})
vt3 trim3_src 0 pulse(0 {vcore} {settle_time + 7 * code_time} 100n 100n {8 * code_time - 100n} {16 * code_time})
vt4 trim4_src 0 pulse(0 {vcore} {settle_time + 15 * code_time} 100n 100n {16 * code_time - 100n} {32 * code_time})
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
save v(fb) v(vout)
let stop_time = settle_time + 32 * code_time
tran 10n $&stop_time

* average the last 0.5 us of every code
linearize v(fb)
let step = time[1] - time[0]
let fb_code = vector(32)
let code = 0
while code < 32
  let window_end = settle_time + code * code_time
  let last = floor(window_end / step) - 2
  let first = last - floor(0.5u / step)
  let window = v(fb)[first, last]
  let fb_code[code] = mean(window)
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
