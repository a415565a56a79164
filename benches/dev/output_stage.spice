output stage bench
.include benches/balun.spice

* The balun's inner nodes have no DC path, hence rshunt. Transient steps at the
* carrier edges fail to converge on the supply nodes at the default abstol and vntol.
.option rshunt=1e9 abstol=1e-9 vntol=1e-5

.param act1=1 act2=1
.param b0=0 b1=0 b2=1

* Taper the predriver like the real one
.subckt bench_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends

.subckt bench_chain in out vdd vss
x1 in a vdd vss bench_inv wn=12u wp=30u ngn=3 ngp=6
x2 a b vdd vss bench_inv wn=36u wp=90u ngn=9 ngp=18
x3 b out vdd vss bench_inv wn=108u wp=270u ngn=27 ngp=54
.ends

* Feed the supplies through package and bond wire
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_r 0.05
lvdd vdd_r vdd 0.25n
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa_r 0.05
lvpa vpa_r vpa 0.25n
lvss vss vss_l 0.25n
rvss vss_l 0 0.05

* Decouple on chip
cdvdd vdd dvdd 1n
rdvdd dvdd vss 0.1
cdvpa vpa dvpa 2n
rdvpa dvpa vss 0.1

* Feed the predriver on its own, so that pvdd is the cell's own power
vpre pre vss {vdd}

* Drive the 2.0 GHz carrier, a low clock gives a high d
vc0p c0p vss pulse(0 {vdd} 100p 30p 30p 220p 500p)
vc0n c0n vss pulse(0 {vdd} 350p 30p 30p 220p 500p)
vc1p c1p vss pulse({vdd*(1-act1)} {vdd} 100p 30p 30p 220p 500p)
vc1n c1n vss pulse({vdd*(1-act1)} {vdd} 350p 30p 30p 220p 500p)
vc2p c2p vss pulse({vdd*(1-act2)} {vdd} 100p 30p 30p 220p 500p)
vc2n c2n vss pulse({vdd*(1-act2)} {vdd} 350p 30p 30p 220p 500p)
xc0p c0p d0p pre vss bench_chain
xc0n c0n d0n pre vss bench_chain
xc1p c1p d1p pre vss bench_chain
xc1n c1n d1n pre vss bench_chain
xc2p c2p d2p pre vss bench_chain
xc2n c2n d2n pre vss bench_chain

* Set the trim codes, way 0 swept and parked ways at code 0
ve00 se00 vss {vdd*b0}
ve01 se01 vss {vdd*b1}
ve02 se02 vss {vdd*b2}
ve10 se10 vss 0
ve11 se11 vss 0
ve12 se12 vss {vdd*act1}
ve20 se20 vss 0
ve21 se21 vss 0
ve22 se22 vss {vdd*act2}
re0p0 se00 e0p0 1k
re0n0 se00 e0n0 1k
re0p1 se01 e0p1 1k
re0n1 se01 e0n1 1k
re0p2 se02 e0p2 1k
re0n2 se02 e0n2 1k
re1p0 se10 e1p0 1k
re1n0 se10 e1n0 1k
re1p1 se11 e1p1 1k
re1n1 se11 e1n1 1k
re1p2 se12 e1p2 1k
re1n2 se12 e1n2 1k
re2p0 se20 e2p0 1k
re2n0 se20 e2n0 1k
re2p1 se21 e2p1 1k
re2n1 se21 e2n1 1k
re2p2 se22 e2p2 1k
re2n2 se22 e2n2 1k

* Set the park controls
vk0 sk0 vss 0
vk1 sk1 vss {vdd*(1-act1)}
vk2 sk2 vss {vdd*(1-act2)}
rk0p sk0 k0p 1k
rk0n sk0 k0n 1k
rk1p sk1 k1p 1k
rk1n sk1 k1n 1k
rk2p sk2 k2p 1k
rk2n sk2 k2n 1k

xdut d0p d0n e0p0 e0p1 e0p2 e0n0 e0n1 e0n2 k0p k0n out0_p out0_n
+ d1p d1n e1p0 e1p1 e1p2 e1n0 e1n1 e1n2 k1p k1n out1_p out1_n
+ d2p d2n e2p0 e2p1 e2p2 e2n0 e2n1 e2n2 k2p k2n out2_p out2_n
+ vdd vpa vss vpa vss vpa vss vpa vss output_stage

* Load with the balun and 25 ohm differential
xb out0_p out0_n out1_p out1_n out2_p out2_n lp ln balun
rlp lp 0 12.5
rln ln 0 12.5

.control
save v(lp) v(ln) v(vdd) v(vdd_src) v(vpa_src) vvpa#branch vvdd#branch vpre#branch
save v(d0p) v(xdut.g0p) v(xdut.g0n) v(out0_p) v(out0_n) v(vpa) v(vss)
define larger(x, y) (x + y + abs(x - y)) / 2
define windowed(x, w) mean(x * w) / mean(w)
let carrier = 2e9
let window = 4n
let tstop = 10n

* Run full scale, three ways at code 4
echo "running full scale, three ways at code 4"
tran 1p 10n 0 4p
linearize
let inside = time ge (tstop - window)
let phase = 2 * pi * carrier * time
let vd = v(lp) - v(ln)
let fund = 2 * sqrt(windowed(vd * cos(phase), inside) ^ 2 + windowed(vd * sin(phase), inside) ^ 2)
let pout_dbm = 10 * log10(fund ^ 2 / 50 / 1e-3)
let pvpa_mw = -1e3 * windowed(vvpa#branch * v(vpa_src), inside)
let pvdd_mw = -1e3 * windowed(vvdd#branch * v(vdd_src), inside)
let ppredriver_mw = -1e3 * windowed(vpre#branch, inside) * mean(v(vdd_src))
echo "pout_dbm = $&pout_dbm"
echo "pvpa_mw = $&pvpa_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "ppredriver_mw = $&ppredriver_mw"

* Find the peak device stress on the way 0 bridge over the whole run
let stress = 0 * time
foreach side p n
  let gate = v(xdut.g0$side)
  let drain = v(out0_$side)
  let stress = larger(stress, abs(drain - v(vss)))
  let stress = larger(stress, abs(v(vpa) - drain))
  let stress = larger(stress, abs(gate - v(vss)))
  let stress = larger(stress, abs(gate - v(vpa)))
  let stress = larger(stress, abs(gate - drain))
end
let vpeak_v = vecmax(stress)
echo "vpeak_v = $&vpeak_v"

* Average the 10 to 90 percent edges over the window
let level = windowed(v(vdd), inside)
let step = tstop / (length(time) - 1)
let edges = window * carrier
let wave_g0p = v(xdut.g0p)
let wave_d0p = v(d0p)
foreach net g0p d0p
  let wave = wave_{$net}
  let band = (wave gt 0.1 * level) * (wave lt 0.9 * level) * inside
  let slope = deriv(wave)
  let rise = 1e12 * step * mean(band * (slope gt 0)) * length(band) / edges
  let fall = 1e12 * step * mean(band * (slope lt 0)) * length(band) / edges
  echo "edge_rise_{$net}_ps = $&rise"
  echo "edge_fall_{$net}_ps = $&fall"
end

* Step the trim code, way 0 alone with ways 1 and 2 parked
alterparam act1 = 0
alterparam act2 = 0
foreach code 0 1 2 4 7
  echo "running trim code $code"
  let code = $code
  let bit = code - 2 * floor(code / 2)
  alterparam b0 = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alterparam b1 = $&bit
  let bit = floor(code / 4)
  alterparam b2 = $&bit
  reset
  tran 1p 10n 0 4p
  linearize v(lp) v(ln)
  let inside = time ge (tstop - window)
  let phase = 2 * pi * carrier * time
  let vd = v(lp) - v(ln)
  let fund = 2e3 * sqrt(windowed(vd * cos(phase), inside) ^ 2 + windowed(vd * sin(phase), inside) ^ 2)
  echo "fund_code{$code}_mv = $&fund"
end
.endc
.end
