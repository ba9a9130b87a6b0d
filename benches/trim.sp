sieldo output over the 32 trim codes
.include cells/sieldo.spice

* code timing
* Read over the last 1 us of each code, a 30 us start and 4 us codes agree with a 60 us start and
* 10 us codes read over 4 us within 0.5 uV on every code at every corner.
.param settle_time = 30u
.param code_time = 4u
.param average_time = 1u
.csparam settle_time = {settle_time}
.csparam code_time = {code_time}
.csparam average_time = {average_time}

* supply and inputs through their source impedances
vin vin_src 0 pwl(0 0 20u {vdd})
rin vin_src vin 0.5
* 1 nF of decoupling at the pin, as every supply pin has. Without it 6 us codes stopped with
* timestep too small at a code edge at typical.
cpin vin 0 1n
vref ref_src 0 0.8
rref ref_src ref 1k
iib vin ibias 2u
rib vin ibias 100meg

* count codes 0 to 31 from the core supply
* Code 0 holds through start-up, and every later code holds for code_time.
* The pins move in 1 us. With 100 ns edges the transient stopped with timestep too small at typical and slow_cold.
vt0 trim0_src 0 pulse(0 {vcore} {settle_time} 1u 1u {code_time - 1u} {2 * code_time})
vt1 trim1_src 0 pulse(0 {vcore} {settle_time + code_time} 1u 1u {2 * code_time - 1u} {4 * code_time})
vt2 trim2_src 0 pulse(0 {vcore} {settle_time + 3 * code_time} 1u 1u {4 * code_time - 1u} {8 * code_time})
vt3 trim3_src 0 pulse(0 {vcore} {settle_time + 7 * code_time} 1u 1u {8 * code_time - 1u} {16 * code_time})
vt4 trim4_src 0 pulse(0 {vcore} {settle_time + 15 * code_time} 1u 1u {16 * code_time - 1u} {32 * code_time})
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rt3 trim3_src trim3 1k
rt4 trim4_src trim4 1k

xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo

* 1 mA core load
iload vout 0 pwl(0 0 20u 1m)

.control
save v(vout)
let stop_time = settle_time + 31 * code_time
* A 100 ns maximum step stopped with timestep too small at a code edge at slow_cold, with or
* without cpin.
tran 50n $&stop_time

* average the end of every code
linearize v(vout)
let step = time[1] - time[0]
let vout_code = vector(32)
let code = 0
while code < 32
  let window_end = settle_time + code * code_time
  let last = floor(window_end / step) - 2
  let first = last - floor(average_time / step)
  let window = v(vout)[first, last]
  let vout_code[code] = mean(window)
  let code = code + 1
end

* write one line per code for the post script
set source_plot = $curplot
setplot new
let code = vector(32)
let vout = {$source_plot}.vout_code
setscale code
wrdata trim_vout.txt vout
let vout_mid = vout[16]
echo "vout_code16 = $&vout_mid"
.endc
.end
