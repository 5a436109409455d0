comparator_offset: input offset of one comparator, by bisection over 14 strobes with its inputs driven from a low impedance

.param vdd=1.2

* Mixer output common mode with the LO running and mid-scale codes, from offset_running: 0.85 to
* 0.86 V at tt and 0.84 V at ss_cold.
.param cm=0.85
.param first_step=16
.param strobes=14
.csparam first_step={first_step}
.csparam strobes={strobes}

* SUPPLY
vsup vdd 0 {vdd}

* STROBE THROUGH A KIT CELL
* One buf_2 clocks both comparators in the receiver, so the second comparator is its other load.
vclock clock_in 0 pulse(0 {vdd} 1u 1n 1n 1u 2u)
xbuf_clock clk clock_in vdd 0 sg13g2_buf_2

* BISECTION
* trial holds the input difference in mV. In the reset half after strobe k, a current pulse moves it
* by first_step/2^(k-1) against the decision, so it ends within the last step of the trip point.
* The pulse's area is 550 ns (50 ns edges, 500 ns flat), which scales its height.
vwindow window 0 pulse(0 1 2.2u 50n 50n 500n 2u)
bstep step 0 v={first_step}*pow(0.5, floor((time - 1u)/2u))
ctrial trial 0 1
rtrial trial 0 1e12
bupdate 0 trial i=v(window)*v(step)/550n*tanh(20*(v(out_n) - v(out_p)))

* BASEBAND PINS
bsource_p source_p 0 v={cm}+0.5m*v(trial)
bsource_n source_n 0 v={cm}-0.5m*v(trial)
rsource_p source_p in_p 50
rsource_n source_n in_n 50
cpin_p in_p 0 2p
cpin_n in_n 0 2p
xcw_p in_p 0 cparasitic c=20f
xcw_n in_n 0 cparasitic c=20f

xdut clk in_p in_n out_p out_n vdd 0 comparator

* SECOND COMPARATOR
vload_cm load_in 0 {cm}
xload clk load_in load_in load_p load_n vdd 0 comparator

* Tight tolerance, because the last steps are a few uV and the default one can decide them.
.option method=gear reltol=1e-5
.control
set num_threads=1
save v(clk) v(out_p) v(out_n) v(trial) v(vdd)
let stop = 2e-6*strobes + 0.9e-6
tran 0.2n $&stop 0 5n

* DECISIONS
* Every strobe must leave the SR latch at full swing before the update, or the step is lost.
let supply = v(vdd)[0]
let held_diff = v(out_p) - v(out_n)
let weakest = supply
let index = 0
while index lt strobes
  let held_at = 2e-6*index + 2.5e-6
  let held = 0
  meas tran held find held_diff at=$&held_at
  if abs(held) lt weakest
    let weakest = abs(held)
  end
  let index = index + 1
end

* FIGURES
* offset_mv is in_p - in_n at which out_p starts to win.
let range_mv = 2*first_step
let resolution_mv = first_step*0.5^(strobes - 1)
let last = length(v(trial)) - 1
let offset_mv = v(trial)[last]
let decided = weakest gt 0.8*supply
let inside = abs(offset_mv) lt range_mv - 2*resolution_mv
if decided and inside
  print offset_mv resolution_mv
else
  echo "comparator_offset: no offset, weakest held decision $&weakest V, search ended at $&offset_mv mV of $&range_mv"
end
.endc
.end
