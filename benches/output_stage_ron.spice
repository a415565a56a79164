Output stage on-resistance: each way active in turn at trim code 4 into a resistive load

* Each way's bridge supplies come straight from the rails, so that the devices alone are measured.
* A DC sweep of sel steps the states: way k is active at sel = 2k (P output high, N output low)
* and at sel = 2k+1 (P output low, N output high); the other two ways are parked.
.param rload=10

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
vsel sel 0 0

xdut d0p d0n e0p0 e0p1 e0p2 e0n0 e0n1 e0n2 k0p k0n out0_p out0_n
+ d1p d1n e1p0 e1p1 e1p2 e1n0 e1n1 e1n2 k1p k1n out1_p out1_n
+ d2p d2n e2p0 e2p1 e2p2 e2n0 e2n1 e2n2 k2p k2n out2_p out2_n
+ vdd vpa vss vpa vss vpa vss vpa vss output_stage

* loads between each way's outputs
rl0 out0_p out0_n {rload}
rl1 out1_p out1_n {rload}
rl2 out2_p out2_n {rload}

* inputs of way k: data per state, trim code 4 (bit 2 enabled) and park released while active
.subckt way_inputs sel dp dn e0 e1 e2 kp kn vss k=0
bdp dp vss v = abs(v(sel) - 2 * {k}) < 0.5 ? {vdd} : 0
bdn dn vss v = abs(v(sel) - 2 * {k} - 1) < 0.5 ? {vdd} : 0
be2 e2 vss v = abs(v(sel) - 2 * {k} - 0.5) < 1 ? {vdd} : 0
bkp kp vss v = abs(v(sel) - 2 * {k} - 0.5) < 1 ? 0 : {vdd}
bkn kn vss v = abs(v(sel) - 2 * {k} - 0.5) < 1 ? 0 : {vdd}
ve0 e0 vss 0
ve1 e1 vss 0
.ends
xin0 sel d0p d0n e0p0 e0p1 e0p2 k0p k0n vss way_inputs k=0
xin1 sel d1p d1n e1p0 e1p1 e1p2 k1p k1n vss way_inputs k=1
xin2 sel d2p d2n e2p0 e2p1 e2p2 k2p k2n vss way_inputs k=2
ven0 e0n0 e0p0 0
ven1 e0n1 e0p1 0
ven2 e0n2 e0p2 0
ven3 e1n0 e1p0 0
ven4 e1n1 e1p1 0
ven5 e1n2 e1p2 0
ven6 e2n0 e2p0 0
ven7 e2n1 e2p1 0
ven8 e2n2 e2p2 0

.save v(vpa) v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)

.control
dc vsel 0 5 1
let rl = @rl0[resistance]
let worst = 0
let sums = vector(3)
foreach k 0 1 2
  let a = 2 * $k
  let b = a + 1
  let vp = v(vpa)
  let op = v(out{$k}_p)
  let on = v(out{$k}_n)
  let ia = (op[a] - on[a]) / rl
  let ib = (on[b] - op[b]) / rl
  let pup = (vp[a] - op[a]) / ia
  let ndn = on[a] / ia
  let nup = (vp[b] - on[b]) / ib
  let pdn = op[b] / ib
  echo "ron_p_up$k = $&pup"
  echo "ron_p_dn$k = $&pdn"
  echo "ron_n_up$k = $&nup"
  echo "ron_n_dn$k = $&ndn"
  let sums[$k] = pup + ndn + nup + pdn
  foreach r pup ndn nup pdn
    if $r > worst
      let worst = $r
    end
  end
end
let lo = sums[0]
let hi = sums[0]
foreach k 1 2
  if sums[$k] < lo
    let lo = sums[$k]
  end
  if sums[$k] > hi
    let hi = sums[$k]
  end
end
let spread = 100 * (hi - lo) / lo
echo "ron_max = $&worst"
echo "ron_spread_pct = $&spread"
.endc
.end
