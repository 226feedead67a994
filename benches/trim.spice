* trim codes for the benches that run at a trimmed code
* The bench names its output meters vm1 to vm4 and its range source vrange, and gives its PD source
* a dc value of 0 so that the search's sweeps see the part awake.

* two's complement codes as voltages, decoded to the twelve pins
.param trim_mode=0
vcode_high code_high 0 0
vcode_low code_low 0 0
.func trim_bit(code, weight) {floor((code + 64.5)/weight) - 2*floor((code + 64.5)/(2*weight))}
bth0 th0 0 v = {vdd}*trim_bit(v(code_high), 1)
bth1 th1 0 v = {vdd}*trim_bit(v(code_high), 2)
bth2 th2 0 v = {vdd}*trim_bit(v(code_high), 4)
bth3 th3 0 v = {vdd}*trim_bit(v(code_high), 8)
bth4 th4 0 v = {vdd}*trim_bit(v(code_high), 16)
bth5 th5 0 v = {vdd}*trim_bit(v(code_high), 32)
btl0 tl0 0 v = {vdd}*trim_bit(v(code_low), 1)
btl1 tl1 0 v = {vdd}*trim_bit(v(code_low), 2)
btl2 tl2 0 v = {vdd}*trim_bit(v(code_low), 4)
btl3 tl3 0 v = {vdd}*trim_bit(v(code_low), 8)
btl4 tl4 0 v = {vdd}*trim_bit(v(code_low), 16)
btl5 tl5 0 v = {vdd}*trim_bit(v(code_low), 32)
vtrim_mode trim_mode_node 0 {trim_mode}
rtrim_probe trim_mode_node 0 1meg

.control
set num_threads=1

* Vectors made before the first analysis sit in the constant plot, so every later plot sees them
let trim_mode = @vtrim_mode[dc]
let range_level = @vrange[dc]
let run_temp = 27
let trim_code_high = 0
let trim_code_low = 0
let trimmed_high = 0
let target_low = 0
let search_high = vector(64)
let search_low = vector(64)

* one point at the run's own temperature, to read it back after the search
dc vcode_high 0 0 1
let run_temp = @rtrim_probe[temp]

if trim_mode = 0
  * at 27 C, the 5 uA code against 5.00 uA on the mean output, then the 0.5 uA code against a
  * tenth of the trimmed 5 uA current
  option temp=27
  alter vrange dc = $&range_level
  dc vcode_high -32 31 1
  let sweep_high = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4
  wrdata trim_high.txt sweep_high
  let search_high = sweep_high
  let index = 0
  let best = 0
  while index < 64
    if abs(search_high[index] - 5u) < abs(search_high[best] - 5u)
      let best = index
    end
    let index = index + 1
  end
  let trim_code_high = best - 32
  let trimmed_high = search_high[best]
  alter vcode_high dc = $&trim_code_high

  alter vrange dc = 0
  dc vcode_low -32 31 1
  let sweep_low = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4
  wrdata trim_low.txt sweep_low
  let search_low = sweep_low
  let target_low = trimmed_high/10
  let index = 0
  let best = 0
  while index < 64
    if abs(search_low[index] - target_low) < abs(search_low[best] - target_low)
      let best = index
    end
    let index = index + 1
  end
  let trim_code_low = best - 32
  alter vcode_low dc = $&trim_code_low
  alter vrange dc = $&range_level
  option temp=$&run_temp

  * residuals, steps over all 64 codes, and the range ratio at equal end codes
  let trim_error_high_pct = (trimmed_high/5u - 1)*100
  let trim_error_low_pct = (search_low[best]/target_low - 1)*100
  let trim_ratio = trimmed_high/search_low[best]
  let step_high = (search_high[0,62] - search_high[1,63])/search_high[0,62]*100
  let step_low = (search_low[0,62] - search_low[1,63])/search_low[0,62]*100
  let step_least_high_pct = vecmin(step_high)
  let step_largest_high_pct = vecmax(step_high)
  let step_least_low_pct = vecmin(step_low)
  let step_largest_low_pct = vecmax(step_low)
  let ratio_code_least = search_high[0]/search_low[0]
  let ratio_code_most = search_high[63]/search_low[63]
  let span_least_high = search_high[32]/search_high[0]
  let span_most_high = search_high[32]/search_high[63]
  let span_least_low = search_low[32]/search_low[0]
  let span_most_low = search_low[32]/search_low[63]
  print trim_error_high_pct trim_error_low_pct trim_ratio
  print step_least_high_pct step_largest_high_pct step_least_low_pct step_largest_low_pct
  print ratio_code_least ratio_code_most span_least_high span_most_high span_least_low span_most_low
else
  let trim_code_high = 31
  if trim_mode = 1
    let trim_code_high = -32
  end
  let trim_code_low = trim_code_high
  alter vcode_high dc = $&trim_code_high
  alter vcode_low dc = $&trim_code_low
end
echo "trim_code_high = $&trim_code_high"
echo "trim_code_low = $&trim_code_low"
.endc
