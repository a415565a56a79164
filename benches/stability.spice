Squarer self-bias loop stability
* Supply
vsup vsrc 0 {vdd}
lsup vsrc vsl 0.25n
rsup vsl vdd 0.05
cdec vdd 0 100p

* Carrier sources at rest, 50 ohm each
rsrcp rf_p 0 50
rsrcn rf_n 0 50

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

* Loop break at the inverter end of each feedback resistor
* The testbench cannot open the loop inside the cell, so Middlebrook's series
* voltage injection is applied as its Norton equivalent, a current across the
* feedback resistor. Both sources carry no DC, so the operating point is kept.
iacrossp xdut.inv_p xdut.gate_p dc 0 ac 0
iintop 0 xdut.inv_p dc 0 ac 0
iacrossn xdut.inv_n xdut.gate_n dc 0 ac 0
iinton 0 xdut.inv_n dc 0 ac 0

.control
save v(xdut.gate_p) v(xdut.inv_p) v(xdut.gate_n) v(xdut.inv_n)
let margins = vector(2)
let crossings = vector(2)
let peaks = vector(2)
let side = 0
foreach s p n
  echo "stability: loop of side $s"

  * Voltage injection
  alter iacross$s acmag=1
  ac dec 40 100k 100g
  set across = $curplot
  let across_gate = v(xdut.gate_$s)
  let across_inv = v(xdut.inv_$s)
  alter iacross$s acmag=0

  * Current injection
  alter iinto$s acmag=1
  ac dec 40 100k 100g
  let into_gate = v(xdut.gate_$s)
  let into_inv = v(xdut.inv_$s)
  alter iinto$s acmag=0

  * Feedback conductance from the two-node impedance matrix at the lowest frequency
  let z11 = {$across}.across_gate + into_gate
  let z21 = {$across}.across_inv + into_inv
  let det = z11 * into_inv - into_gate * z21
  let gfb = real(into_gate / det)
  let g = gfb[0]

  * Middlebrook double injection
  let tv = -{$across}.across_inv / ({$across}.across_inv + 1 / g)
  let ifwd = g * (into_inv - into_gate)
  let ti = -(ifwd - 1) / ifwd
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let mag = db(loopgain)
  let phase = 180 / pi * cph(loopgain)
  let peaks[side] = vecmax(mag)

  * Phase margin at the 0 dB crossing
  if vecmax(mag) gt 0
    meas ac unity when mag=0 fall=1 > /dev/null
    meas ac phase_unity find phase at=$&unity > /dev/null
    let crossings[side] = unity
    let margins[side] = 180 + phase_unity
  else
    let crossings[side] = 0
    let margins[side] = 0
  end
  let side = side + 1
end

* A loop that never reaches 0 dB has no gain at the trip point, so the stage
* cannot hold its bias. The margin is then left out, and the row fails.
let peak_gain_db = vecmin(peaks)
print peak_gain_db
if peak_gain_db gt 0
  let phase_margin_deg = vecmin(margins)
  let unity_gain_mhz = vecmin(crossings) / 1e6
  print phase_margin_deg unity_gain_mhz
else
  echo "stability: loop gain stays below 0 dB"
end
.endc
.end
