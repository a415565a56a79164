gate and predriver of one way

* Build a bench inverter from kit devices
.subckt bench_inv a y vdd vss wn=1u wp=2.2u ngn=1 ngp=1
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
.ends

* Feed the way from its own rail
Vdd vdd 0 {vdd}
Vway vway 0 {vdd}

* Drive slot_clk, rising at 1 ns and every 2 ns after
Vslot slot_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rslot slot_src slot_clk 200

* Drive the carrier clocks 80 ps after slot_clk at the pins at tt
* carrier_delay sets that lag together with the two bench inverters, so retune it when they change.
* The carrier stops with clk_p high at 22.1 ns while the way is active.
.param carrier_delay=487p
Vcp cp_pulse 0 pulse(0 {vdd} {carrier_delay} 30p 30p 220p 500p)
Vcn cn_pulse 0 pulse({vdd} 0 {carrier_delay} 30p 30p 220p 500p)
Vstop stop 0 pwl(0 0 22.1n 0 22.13n {vdd})
Bcp cp_ideal 0 V = max(v(cp_pulse), v(stop))
Bcn cn_ideal 0 V = min(v(cn_pulse), {vdd} - v(stop))
Xcp1 cp_ideal cp_mid vdd 0 bench_inv wn=2u wp=4.4u ngn=1 ngp=2
Xcp2 cp_mid clk_p vdd 0 bench_inv wn=8u wp=18u ngn=4 ngp=8
Xcn1 cn_ideal cn_mid vdd 0 bench_inv wn=2u wp=4.4u ngn=1 ngp=2
Xcn2 cn_mid clk_n vdd 0 bench_inv wn=8u wp=18u ngn=4 ngp=8

* Launch PWM bits 1 1 0 1 0 0 1 1 for the slots at 5 to 19 ns, then 1 while parking
Vpwm pwm_src 0 pwl(0 0 3.975n 0 4.025n {vdd} 7.975n {vdd} 8.025n 0 9.975n 0 10.025n {vdd}
+ 11.975n {vdd} 12.025n 0 15.975n 0 16.025n {vdd})
Xpwm1 pwm_src pwm_mid vdd 0 bench_inv wn=0.5u wp=1.1u
Xpwm2 pwm_mid pwm vdd 0 bench_inv wn=1u wp=2.2u

* Hold reset low to 4 ns and again from 23 ns
Vrst rst_n 0 pwl(0 0 3.975n 0 4.025n {vdd} 22.975n {vdd} 23.025n 0)

* Set trim bits 1 0 1
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 {vdd}

* Place the way under test
Xgate slot_clk pwm clk_p clk_n rst_n t0 t1 t2 ap an sp0 sp1 sp2 sn0 sn1 sn2 kp kn vway 0 gate
Xpre ap an sp0 sp1 sp2 sn0 sn1 sn2 kp kn dp dn ep0 ep1 ep2 en0 en1 en2 hp hn vway 0 predriver

* Add copies with slot_clk 60 ps early and late
* They cover a 60 ps retune of the carrier delay either way.
Vslot_early slot_early_src 0 pulse(0 {vdd} 0.915n 50p 50p 0.95n 2n)
Rslot_early slot_early_src slot_early 200
Vslot_late slot_late_src 0 pulse(0 {vdd} 1.035n 50p 50p 0.95n 2n)
Rslot_late slot_late_src slot_late 200
Xgate_early slot_early pwm clk_p clk_n rst_n t0 t1 t2 ap_early an_early sp0_early sp1_early sp2_early
+ sn0_early sn1_early sn2_early kp_early kn_early vway 0 gate
Xgate_late slot_late pwm clk_p clk_n rst_n t0 t1 t2 ap_late an_late sp0_late sp1_late sp2_late
+ sn0_late sn1_late sn2_late kp_late kn_late vway 0 gate
Xfirst_ap_early ap_early dp_early vdd 0 bench_inv wn=8u wp=19u ngn=3 ngp=8
Xfirst_an_early an_early dn_early vdd 0 bench_inv wn=8u wp=19u ngn=3 ngp=8
Xfirst_ap_late ap_late dp_late vdd 0 bench_inv wn=8u wp=19u ngn=3 ngp=8
Xfirst_an_late an_late dn_late vdd 0 bench_inv wn=8u wp=19u ngn=3 ngp=8

* Load the outputs like the output stage
Xload_dp dp load_dp vdd 0 bench_inv wn=90u wp=210u ngn=30 ngp=70
Xload_dn dn load_dn vdd 0 bench_inv wn=90u wp=210u ngn=30 ngp=70
Cwire_dp dp 0 30f
Cwire_dn dn 0 30f
Xload_ep0 ep0 load_ep0 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_ep1 ep1 load_ep1 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_ep2 ep2 load_ep2 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_en0 en0 load_en0 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_en1 en1 load_en1 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_en2 en2 load_en2 vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_hp hp load_hp vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4
Xload_hn hn load_hn vdd 0 bench_inv wn=6u wp=14u ngn=2 ngp=4

.save v(vdd) v(slot_clk) v(pwm) v(clk_p) v(clk_n) v(rst_n) v(ap) v(an) v(dp) v(dn)
.save v(sp0) v(sp1) v(sp2) v(sn0) v(sn1) v(sn2) v(kp) v(kn) v(ep0) v(ep1) v(ep2) v(en0) v(en1) v(en2) v(hp) v(hn)
.save v(xgate.retimed) v(xgate.enp) v(xgate.enn) v(xgate.flop_ck) v(xgate.clk_n_b) i(Vway)
.save v(dp_early) v(dn_early) v(dp_late) v(dn_late) v(xgate_early.retimed) v(xgate_late.retimed)
.save v(xgate_early.enp) v(xgate_early.enn) v(xgate_early.clk_n_b) v(xgate_late.enp) v(xgate_late.enn) v(xgate_late.clk_n_b)
.tran 2p 25n

.control
run
let full = v(vdd)[0]
let half = 0.5*full
let low = 0.2*full
let high = 0.8*full
let picos = 1e12

* Count carrier pulses per slot at 20 and 80 percent of vdd
echo counting carrier pulses per slot
compose pattern values 0 0 1 1 0 1 0 0 1 1
let points = length(time)
let last = points - 1
let later = time[1,$&last]
let cycle_errors = 0
let count_errors = 0
let width_errors = 0
let before_last = last - 1
let offset = 0.46e-9
let signal_index = 0
foreach pulse dp dn dp_early dn_early dp_late dn_late
  let above_low = v($pulse) gt low
  let above_half = v($pulse) gt half
  let above_high = v($pulse) gt high
  let rise_low = (above_low[1,$&last] - above_low[0,$&before_last]) gt 0.5
  let rise_half = (above_half[1,$&last] - above_half[0,$&before_last]) gt 0.5
  let rise_high = (above_high[1,$&last] - above_high[0,$&before_last]) gt 0.5
  let signal_errors = count_errors + width_errors
  let slot = 0
  while slot lt 10
    let start = 1e-9 + 2e-9*slot + offset
    let window = (later ge start)*(later lt start + 2e-9)
    let expected = 4*pattern[slot]
    let found_low = floor(mean(rise_low*window)*last + 0.5)
    let found_high = floor(mean(rise_high*window)*last + 0.5)
    let miss = abs(found_low - expected)
    if abs(found_high - expected) gt miss
      let miss = abs(found_high - expected)
    end
    let count_errors = count_errors + miss
    let slot = slot + 1
  end

  * Check every pulse width at half swing, runts included
  let pulses = floor(mean(rise_half*(later lt 21.46e-9))*last + 0.5)
  let index = 1
  while index le pulses
    meas tran edge_up when v($pulse)=$&half rise=$&index > /dev/null
    meas tran edge_down when v($pulse)=$&half fall=$&index > /dev/null
    let width = edge_down - edge_up
    if width lt 150e-12
      let width_errors = width_errors + 1
    end
    if width gt 350e-12
      let width_errors = width_errors + 1
    end
    let index = index + 1
  end
  let signal_errors = count_errors + width_errors - signal_errors
  echo $pulse has $&signal_errors errors in $&pulses pulses
  let offset = 1.17e-9 - offset
  let signal_index = signal_index + 1
  if signal_index eq 2
    let cycle_errors = count_errors + width_errors
  end
end
let tolerance_cycle_errors = count_errors + width_errors - cycle_errors
print cycle_errors tolerance_cycle_errors

* Measure PWM setup and hold at the retime flop
echo timing the retime flop
let setup_margin_ps = 1
let hold_margin_ps = 1
let index = 1
while index le 5
  meas tran pwm_edge when v(pwm)=$&half cross=$&index > /dev/null
  let search = pwm_edge - 1.9e-9
  meas tran clock_before when v(xgate.flop_ck)=$&half rise=1 td=$&search > /dev/null
  meas tran clock_after when v(xgate.flop_ck)=$&half rise=1 td=$&pwm_edge > /dev/null
  let setup = (clock_after - pwm_edge)*picos
  let hold = (pwm_edge - clock_before)*picos
  if index eq 1
    let setup_margin_ps = setup
    let hold_margin_ps = hold
  end
  if setup lt setup_margin_ps
    let setup_margin_ps = setup
  end
  if hold lt hold_margin_ps
    let hold_margin_ps = hold
  end
  let index = index + 1
end
print setup_margin_ps hold_margin_ps

* Place the retimed bit against the P latch closing edges
echo timing the P latch input
let index = 1
while index le 5
  meas tran retime_edge when v(xgate.retimed)=$&half cross=$&index > /dev/null
  let search = retime_edge - 0.5e-9
  meas tran close_before when v(clk_p)=$&half rise=1 td=$&search > /dev/null
  meas tran close_after when v(clk_p)=$&half rise=1 td=$&retime_edge > /dev/null
  let after = (retime_edge - close_before)*picos
  let before = (close_after - retime_edge)*picos
  if index eq 1
    let retime_after_clkp_min_ps = after
    let retime_after_clkp_max_ps = after
    let latch_margin_ps = before
  end
  if after lt retime_after_clkp_min_ps
    let retime_after_clkp_min_ps = after
  end
  if after gt retime_after_clkp_max_ps
    let retime_after_clkp_max_ps = after
  end
  if before lt latch_margin_ps
    let latch_margin_ps = before
  end
  if after lt latch_margin_ps
    let latch_margin_ps = after
  end
  let index = index + 1
end
print retime_after_clkp_min_ps retime_after_clkp_max_ps latch_margin_ps

* Measure the P to N hand-over and the enable setup slack
echo timing the hand-over
let handover_ps = 1e3
let handover_local_ps = 1e3
let enable_setup_ps = 1e3
let tolerance_setup_ps = 1e3
let enable_0 = v(xgate.enp)
let enable_1 = v(xgate_early.enp)
let enable_2 = v(xgate_late.enp)
let follow_0 = v(xgate.enn)
let follow_1 = v(xgate_early.enn)
let follow_2 = v(xgate_late.enn)
let local_0 = v(xgate.clk_n_b)
let local_1 = v(xgate_early.clk_n_b)
let local_2 = v(xgate_late.clk_n_b)
foreach unit 0 1 2
  let index = 1
  while index le 5
    meas tran enable_edge when enable_$unit=$&half cross=$&index > /dev/null
    let search = enable_edge - 0.45e-9
    meas tran pin_close when v(clk_n)=$&half rise=1 td=$&search > /dev/null
    meas tran local_close when local_$unit=$&half fall=1 td=$&search > /dev/null
    meas tran p_close when v(clk_p)=$&half rise=1 td=$&enable_edge > /dev/null
    meas tran follow_edge when follow_$unit=$&half cross=$&index > /dev/null
    meas tran n_close when v(clk_n)=$&half rise=1 td=$&follow_edge > /dev/null
    let pin = (enable_edge - pin_close)*picos
    let local = (enable_edge - local_close)*picos
    let setup = (p_close - enable_edge)*picos
    let setup_n = (n_close - follow_edge)*picos
    if setup_n lt setup
      let setup = setup_n
    end
    if pin lt handover_ps
      let handover_ps = pin
    end
    if local lt handover_local_ps
      let handover_local_ps = local
    end
    let unit_index = $unit
    if unit_index eq 0
      if setup lt enable_setup_ps
        let enable_setup_ps = setup
      end
    else
      if setup lt tolerance_setup_ps
        let tolerance_setup_ps = setup
      end
    end
    let index = index + 1
  end
end
print handover_ps handover_local_ps enable_setup_ps tolerance_setup_ps

* Check the segment enables settle after enp and enn
echo timing the segment enables
let segment_settle_ps = 0
foreach segment sp0 kp
  foreach search 4.5e-9 8.5e-9
    meas tran enable_edge when v(xgate.enp)=$&half cross=1 td=$search > /dev/null
    meas tran segment_edge when v($segment)=$&half cross=1 td=$search > /dev/null
    let settle = (segment_edge - enable_edge)*picos
    if settle gt segment_settle_ps
      let segment_settle_ps = settle
    end
  end
end
foreach segment sn0 kn
  foreach search 4.5e-9 8.5e-9
    meas tran enable_edge when v(xgate.enn)=$&half cross=1 td=$search > /dev/null
    meas tran segment_edge when v($segment)=$&half cross=1 td=$search > /dev/null
    let settle = (segment_edge - enable_edge)*picos
    if settle gt segment_settle_ps
      let segment_settle_ps = settle
    end
  end
end
print segment_settle_ps

* Measure main path edges, delay and P to N skew
echo timing the main paths
meas tran dp_up trig v(dp) val=$&low rise=6 targ v(dp) val=$&high rise=6 > /dev/null
meas tran dp_down trig v(dp) val=$&high fall=6 targ v(dp) val=$&low fall=6 > /dev/null
meas tran dn_up trig v(dn) val=$&low rise=6 targ v(dn) val=$&high rise=6 > /dev/null
meas tran dn_down trig v(dn) val=$&high fall=6 targ v(dn) val=$&low fall=6 > /dev/null
let edge_2080_ps = vecmax(dp_up)*picos
foreach edge dp_down dn_up dn_down
  if $edge*picos gt edge_2080_ps
    let edge_2080_ps = $edge*picos
  end
end
let ten = 0.1*full
let ninety = 0.9*full
meas tran dp_up trig v(dp) val=$&ten rise=6 targ v(dp) val=$&ninety rise=6 > /dev/null
meas tran dp_down trig v(dp) val=$&ninety fall=6 targ v(dp) val=$&ten fall=6 > /dev/null
meas tran dn_up trig v(dn) val=$&ten rise=6 targ v(dn) val=$&ninety rise=6 > /dev/null
meas tran dn_down trig v(dn) val=$&ninety fall=6 targ v(dn) val=$&ten fall=6 > /dev/null
let edge_1090_ps = vecmax(dp_up)*picos
foreach edge dp_down dn_up dn_down
  if $edge*picos gt edge_1090_ps
    let edge_1090_ps = $edge*picos
  end
end
meas tran p_start when v(dp)=$&half rise=6 > /dev/null
let search = p_start - 0.4e-9
meas tran p_clock when v(clk_p)=$&half rise=1 td=$&search > /dev/null
meas tran n_start when v(dn)=$&half rise=6 > /dev/null
let search = n_start - 0.4e-9
meas tran n_clock when v(clk_n)=$&half rise=1 td=$&search > /dev/null
let path_delay_ps = (p_start - p_clock)*picos
let pn_skew_ps = path_delay_ps - (n_start - n_clock)*picos
print edge_1090_ps edge_2080_ps path_delay_ps pn_skew_ps

* Measure clock placement in the bench
meas tran slot_edge when v(slot_clk)=$&half rise=3 > /dev/null
meas tran carrier_edge when v(clk_p)=$&half rise=1 td=$&slot_edge > /dev/null
let clkp_lag_ps = (carrier_edge - slot_edge)*picos
meas tran n_fall when v(clk_n)=$&half fall=1 td=$&slot_edge > /dev/null
let clk_skew_ps = (n_fall - carrier_edge)*picos
print clkp_lag_ps clk_skew_ps

* Measure supply power, fully active and parked with clocks running
echo measuring power
meas tran active_current avg i(Vway) from=6.46e-9 to=8.46e-9 > /dev/null
meas tran idle_current avg i(Vway) from=13.46e-9 to=17.46e-9 > /dev/null
let power_mw = -active_current*full*1e3
let idle_power_mw = -idle_current*full*1e3
print power_mw idle_power_mw

* Check the park with the carrier stopped high
echo checking the park at 24.8 ns
let park_errors = 0
foreach node dp dn ep0 ep1 ep2 en0 en1 en2 sp0 sp1 sp2 sn0 sn1 sn2
  meas tran level find v($node) at=24.8e-9 > /dev/null
  if level gt 0.1*full
    let park_errors = park_errors + 1
  end
end
foreach node hp hn kp kn ap an
  meas tran level find v($node) at=24.8e-9 > /dev/null
  if level lt 0.9*full
    let park_errors = park_errors + 1
  end
end
meas tran stuck find v(dp) at=22.9e-9 > /dev/null
if stuck lt 0.9*full
  echo the carrier stop did not leave dp high
  let park_errors = park_errors + 1
end
meas tran park_edge when v(dp)=$&half fall=1 td=22.9e-9 > /dev/null
let park_delay_ps = (park_edge - 23e-9)*picos
print park_errors park_delay_ps

* Check that trim bit 1 held its segments off
let trim_errors = (vecmax(v(ep1)) gt 0.1*full) + (vecmax(v(en1)) gt 0.1*full)
print trim_errors
.endc
.end
