comparator decisions at 0.5 mV for input common modes of 0.55 V and 1.1 V

.param vdd=1.2
.param half_diff=0.25m

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
vclock clock_in 0 pulse(0 {vdd} 1u 1n 1n 1u 2u)
xbuf_clock clk clock_in vdd 0 sg13g2_buf_1

* INPUTS
* The sign alternates every decision and the common mode moves to 1.1 V after the fourth.
vsource_p source_p 0 pwl(0 {0.55+half_diff}
+ 2.10u {0.55+half_diff} 2.11u {0.55-half_diff}
+ 4.10u {0.55-half_diff} 4.11u {0.55+half_diff}
+ 6.10u {0.55+half_diff} 6.11u {0.55-half_diff}
+ 8.10u {0.55-half_diff} 8.11u {1.1+half_diff}
+ 10.10u {1.1+half_diff} 10.11u {1.1-half_diff}
+ 12.10u {1.1-half_diff} 12.11u {1.1+half_diff}
+ 14.10u {1.1+half_diff} 14.11u {1.1-half_diff})
vsource_n source_n 0 pwl(0 {0.55-half_diff}
+ 2.10u {0.55-half_diff} 2.11u {0.55+half_diff}
+ 4.10u {0.55+half_diff} 4.11u {0.55-half_diff}
+ 6.10u {0.55-half_diff} 6.11u {0.55+half_diff}
+ 8.10u {0.55+half_diff} 8.11u {1.1-half_diff}
+ 10.10u {1.1-half_diff} 10.11u {1.1+half_diff}
+ 12.10u {1.1+half_diff} 12.11u {1.1-half_diff}
+ 14.10u {1.1-half_diff} 14.11u {1.1+half_diff})

* MIXER LOAD AND PINS
xsource_p source_p in_p 0 rppd w=1u l=22.9u b=0
xsource_n source_n in_n 0 rppd w=1u l=22.9u b=0
cpin_p in_p 0 2p
cpin_n in_n 0 2p
xcw_p in_p 0 cparasitic c=20f
xcw_n in_n 0 cparasitic c=20f

xdut clk in_p in_n out_p out_n vdd 0 comparator

* NEXT STAGE
xload_p out_p_buffered out_p vdd 0 sg13g2_buf_1
xload_n out_n_buffered out_n vdd 0 sg13g2_buf_1

* Tight tolerance, because with the default one the integration error can decide a 0.5 mV input.
.option method=gear reltol=1e-5
.control
set num_threads=1
save v(clk) v(out_p) v(out_n) v(xdut.latch_p) v(xdut.latch_n) i(vsup) v(vdd)
tran 0.2n 16u 0 5n

let half = vecmax(v(vdd))/2
let separation = abs(v(xdut.latch_p) - v(xdut.latch_n))
let supply = -i(vsup)
meas tran idle avg supply from=2.5u to=2.9u

* DECISIONS
let sign = vector(8)
let sign[0] = 1
let sign[1] = -1
let sign[2] = 1
let sign[3] = -1
let sign[4] = 1
let sign[5] = -1
let sign[6] = 1
let sign[7] = -1
let wrong_decisions = 0
let decision_ns = 0
let index = 0
while index < 8
  let count = index + 1
  let sample_time = 2e-6*index + 1.9e-6
  let clock_time = 0
  let decide_time = 1
  let high_p = -1
  let high_n = -1
  meas tran clock_time when v(clk)=half rise=$&count
  meas tran decide_time when separation=half rise=$&count
  meas tran high_p find v(out_p) at=$&sample_time
  meas tran high_n find v(out_n) at=$&sample_time
  let correct = 0
  if (sign[index] > 0) and (high_p > half) and (high_n < half)
    let correct = 1
  end
  if (sign[index] < 0) and (high_n > half) and (high_p < half)
    let correct = 1
  end
  let delay_ns = (decide_time - clock_time)*1e9
  if (delay_ns < 0) or (delay_ns > 1000)
    let correct = 0
    let delay_ns = 1000
  end
  if delay_ns > decision_ns
    let decision_ns = delay_ns
  end
  let wrong_decisions = wrong_decisions + 1 - correct
  let index = index + 1
end

let idle_current_na = abs(idle)*1e9
print wrong_decisions
print decision_ns
print idle_current_na
.endc
.end
