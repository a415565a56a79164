Squarer start-up
* Supply ramp
vsup vsrc 0 pwl(0 0 10n {vdd})
lsup vsrc vsl 0.25n
rsup vsl vdd 0.05
cdec vdd 0 100p

* Carrier, 0.6 V peak-to-peak on each side
vcarp carp 0 sin(0 0.3 2g)
vcarn carn 0 sin(0 -0.3 2g)
rsrcp carp rf_p 50
rsrcn carn rf_n 50

xdut rf_p rf_n clk_p clk_n vdd 0 squarer

* Load: the clock inputs of the three way gates, parked as during start-up, and the clock wiring across them
* The load runs from its own supply, so power_mw counts the squarer alone.
.include benches/clock_load.spice
vload vload 0 {vdd}
xload0 clk_p clk_n vload 0 clock_load
xload1 clk_p clk_n vload 0 clock_load
xload2 clk_p clk_n vload 0 clock_load
cwp clk_p 0 60f
cwn clk_n 0 60f

.control
save v(clk_p) v(clk_n) v(vdd) v(vsrc) i(vsup)
tran 1p 150n 0 5p
echo "startup: transient done"

* Resample on a 1 ps grid, 500 points a carrier cycle
linearize v(clk_p) v(clk_n) v(vdd) v(vsrc) i(vsup)
let period = 500p
let samples = 500
let cycles = 300
let vfinal = v(vsrc)[length(time) - 1]

* Find vdd at 90%
meas tran t90 when v(vdd)=$&vfinal*0.9 rise=1 > /dev/null
let first = ceil(t90 / period)

* Grade every cycle from t90 on
let lastbad = first - 1
let k = first
while k < cycles
  let lo = k * samples
  let hi = lo + samples - 1
  let rail = mean(v(vdd)[lo,hi])
  let cp = v(clk_p)[lo,hi]
  let cn = v(clk_n)[lo,hi]
  let dutyp = mean(cp gt rail / 2)
  let dutyn = mean(cn gt rail / 2)
  let swingp = (vecmax(cp) ge 0.9 * rail) and (vecmin(cp) le 0.1 * rail)
  let swingn = (vecmax(cn) ge 0.9 * rail) and (vecmin(cn) le 0.1 * rail)
  let dutyok = (dutyp ge 0.45) and (dutyp le 0.55) and (dutyn ge 0.45) and (dutyn le 0.55)
  if (swingp and swingn and dutyok) = 0
    let lastbad = k
  end
  let k = k + 1
end
echo "startup: last failing cycle $&lastbad of $&cycles"

* Report only a run that holds for the final 20 ns
* A shorter good run means the clocks never settled, so time_ns is left out and the row fails.
if (cycles - 1 - lastbad) ge 40
  let time_ns = ((lastbad + 2) * period - t90) * 1e9
  print time_ns
else
  echo "startup: clocks never settled"
end

* Figures over the last 10 ns
let lo = (cycles - 20) * samples
let hi = cycles * samples - 1
let rail = mean(v(vdd)[lo,hi])
let half = rail / 2
let duty_pct = 100 * mean(v(clk_p)[lo,hi] gt half)
let power_mw = -1e3 * mean(v(vsrc)[lo,hi] * i(vsup)[lo,hi])
print duty_pct power_mw

* Worst clk_p rise against clk_n fall over the last 10 ns
let skew = 0
let k = 0
while k < 19
  let from = 140n + k * period
  meas tran trise when v(clk_p)=$&half rise=1 from=$&from > /dev/null
  let start = trise - 0.5 * period
  meas tran tfall when v(clk_n)=$&half fall=1 from=$&start > /dev/null
  if abs(trise - tfall) gt abs(skew)
    let skew = trise - tfall
  end
  let k = k + 1
end
let skew_ps = skew * 1e12
print skew_ps

* Slowest 20-80% edge into the load
let low = 0.2 * rail
let high = 0.8 * rail
let edges = vector(4)
meas tran tstart when v(clk_p)=$&low rise=1 from=140n > /dev/null
meas tran tend when v(clk_p)=$&high rise=1 from=$&tstart > /dev/null
let edges[0] = tend - tstart
meas tran tstart when v(clk_p)=$&high fall=1 from=140n > /dev/null
meas tran tend when v(clk_p)=$&low fall=1 from=$&tstart > /dev/null
let edges[1] = tend - tstart
meas tran tstart when v(clk_n)=$&low rise=1 from=140n > /dev/null
meas tran tend when v(clk_n)=$&high rise=1 from=$&tstart > /dev/null
let edges[2] = tend - tstart
meas tran tstart when v(clk_n)=$&high fall=1 from=140n > /dev/null
meas tran tend when v(clk_n)=$&low fall=1 from=$&tstart > /dev/null
let edges[3] = tend - tstart
let edge_ps = vecmax(edges) * 1e12
print edge_ps
.endc
.end
