Retime flop of the gate: capture delay, setup, hold and the load on pwm

* Clock edge 2 and 3 of the flop clock, near 3.2 and 5.2 ns, and the sweep values
.param ck2=3.2n ck3=5.2n lead=700p hold=400p

* Feed the gates
vvdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 0.3n 0 0.35n {vdd})
vslot slot_src 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
rslot slot_src slot_clk 200
cslot slot_clk 0 40f

* Setup gate: pwm rises early, then falls and rises again `lead` ahead of clock edges 2 and 3
vsetup setup_src 0 pwl(0 0 0.2n 0 0.25n {vdd} {ck2 - lead - 80p} {vdd} {ck2 - lead - 30p} 0
+ {ck3 - lead - 80p} 0 {ck3 - lead - 30p} {vdd})
xbuf_setup setup_wire setup_src vdd 0 sg13g2_buf_2
cwire_setup setup_wire 0 20f
vprobe setup_wire setup_pwm 0
xsetup slot_clk setup_pwm 0 vdd rst_n 0 0 vdd setup_ap setup_an setup_sp0 setup_sp1 setup_sp2
+ setup_sn0 setup_sn1 setup_sn2 setup_kp setup_kn vdd 0 gate

* Hold gate: pwm rises between edges 1 and 2, then falls and rises again `hold` after clock edges 2 and 3
vhold hold_src 0 pwl(0 0 1.6n 0 1.65n {vdd} {ck2 + hold - 80p} {vdd} {ck2 + hold - 30p} 0
+ {ck3 + hold - 80p} 0 {ck3 + hold - 30p} {vdd})
xbuf_hold hold_pwm hold_src vdd 0 sg13g2_buf_2
cwire_hold hold_pwm 0 20f
xhold slot_clk hold_pwm 0 vdd rst_n 0 0 vdd hold_ap hold_an hold_sp0 hold_sp1 hold_sp2
+ hold_sn0 hold_sn1 hold_sn2 hold_kp hold_kn vdd 0 gate

.save v(vdd) v(slot_clk) v(setup_pwm) v(hold_pwm) i(vprobe)
+ v(xsetup.flop_ck) v(xsetup.retimed) v(xhold.flop_ck) v(xhold.retimed)
.tran 2p 8n

.control
* Place the sweep on the flop clock of a first run
run
let half = v(vdd)[0]/2
set half = "$&half"
meas tran slot_edge when v(slot_clk)=$half rise=2
meas tran clock_edge when v(xsetup.flop_ck)=$half rise=2
meas tran next_edge when v(xsetup.flop_ck)=$half rise=3
let capture_ns = (clock_edge - slot_edge)*1e9
set capture_ns = "$&capture_ns"
set ck2 = "$&clock_edge"
set ck3 = "$&next_edge"
alterparam ck2 = $ck2
alterparam ck3 = $ck3
destroy all
reset
run

* Take the reference delays with pwm far from the clock
meas tran fall_ref when v(xsetup.retimed)=$half fall=1 td=$ck2
meas tran rise_ref when v(xsetup.retimed)=$half rise=1 td=$ck3
let fall_ref = fall_ref - $ck2
let rise_ref = rise_ref - $ck3
set fall_ref = "$&fall_ref"
set rise_ref = "$&rise_ref"

* Take the load of one gate on pwm while the flop's input gate is open
meas tran pwm_edge when v(setup_pwm)=$half fall=1 td=2n
let from = pwm_edge - 150e-12
let to = pwm_edge + 250e-12
meas tran charge integ i(vprobe) from=$&from to=$&to
let load_ff = abs(charge)/(2*$half)*1e15
set load_ff = "$&load_ff"
print fall_ref rise_ref load_ff
destroy all

* Bisect the lead that keeps clock to output within 10% of the reference, and likewise the hold
set lead_fail = 0
set lead_pass = 700e-12
set hold_fail = -150e-12
set hold_pass = 400e-12
let step = 0
while step lt 12
  let lead_try = ($lead_fail + $lead_pass)/2
  let hold_try = ($hold_fail + $hold_pass)/2
  set lead_try = "$&lead_try"
  set hold_try = "$&hold_try"
  alterparam lead = $lead_try
  alterparam hold = $hold_try
  reset
  run

  * Setup: edge 2 must capture the fall and edge 3 the rise
  let ok = 1
  let fall_at = 1
  let rise_at = 1
  meas tran fall_at when v(xsetup.retimed)=$half fall=1 td=$ck2
  meas tran rise_at when v(xsetup.retimed)=$half rise=1 td=$ck3
  if fall_at - $ck2 gt 1.1*$fall_ref
    let ok = 0
  end
  if rise_at - $ck3 gt 1.1*$rise_ref
    let ok = 0
  end
  if ok eq 1
    set lead_pass = "$lead_try"
  else
    set lead_fail = "$lead_try"
  end

  * Hold: edge 2 must keep the 1 and edge 3 the 0 against pwm changing after them
  let ok = 1
  let rise_at = 1
  let fall_at = 1
  let highest = 1
  meas tran rise_at when v(xhold.retimed)=$half rise=1 td=2n
  meas tran fall_at when v(xhold.retimed)=$half fall=1 td=$ck2
  if rise_at - $ck2 gt 1.1*$rise_ref
    let ok = 0
  end
  if fall_at - $ck3 gt 1.1*$fall_ref
    let ok = 0
  end
  if fall_at lt $ck3
    let ok = 0
  end
  let from = $ck3 + 3*$fall_ref
  let to = $ck3 + 1.5e-9
  meas tran highest max v(xhold.retimed) from=$&from to=$&to
  if highest gt $half*0.4
    let ok = 0
  end
  if ok eq 1
    set hold_pass = "$hold_try"
  else
    set hold_fail = "$hold_try"
  end
  destroy all
  let step = step + 1
end

* Report the bounds as pwm at the gate's input against the flop clock
alterparam lead = $lead_pass
alterparam hold = $hold_pass
reset
run
meas tran pwm_fall when v(setup_pwm)=$half fall=1 td=2.5n
meas tran pwm_rise when v(setup_pwm)=$half rise=1 td=4.5n
let setup_ns = ($ck2 - pwm_fall)*1e9
if ($ck3 - pwm_rise)*1e9 gt setup_ns
  let setup_ns = ($ck3 - pwm_rise)*1e9
end
let from = $ck2 - 0.5e-9
meas tran pwm_fall when v(hold_pwm)=$half fall=1 td=$&from
let from = $ck3 - 0.5e-9
meas tran pwm_rise when v(hold_pwm)=$half rise=1 td=$&from
let hold_ns = (pwm_fall - $ck2)*1e9
if (pwm_rise - $ck3)*1e9 gt hold_ns
  let hold_ns = (pwm_rise - $ck3)*1e9
end
let capture_ns = $capture_ns
let load_ff = $load_ff
print capture_ns setup_ns hold_ns load_ff
.endc
.end
