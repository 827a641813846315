varactor: one pi_core varactor unit in RF mode, C and Q at 28 GHz over the tap range
* ============================================================================
* varactor.sp  C and Q of one varactor unit over the DAC's taps
* ============================================================================
* Source and drain on the tap source, gate on vdd/2 and bulk on vss, as in
* pi_core. The tap steps over 24 codes from 0 to 127 of dac7, whose tap k sits
* at k/128 of 0.46 vdd.
.csparam supply = {vdd}
vgate vm 0 dc {vdd/2}
vtap  rf 0 dc 0 ac 1
xunit rf vm rf 0 sg13_lv_nmos w=2u l=0.3u ng=2 rfmode=1 pre_layout=1
+ as=0.535p ad=0.535p ps=4.07u pd=4.07u

.control
* results live in the constant plot, since every ac run opens a plot of its own
set curplot = const
let taps = 0.46 * supply * (127 / 128) * vector(24) / 23
let cap = vector(24)
let qual = vector(24)
let omega = 2 * pi * 28e9
let k = 0
while k < 24
  let tap = const.taps[const.k]
  alter vtap dc = $&tap
  ac lin 1 28e9 28e9
  let y = -i(vtap)
  let const.cap[const.k] = imag(y) / const.omega
  let const.qual[const.k] = imag(y) / real(y)
  destroy
  let const.k = const.k + 1
end
setplot const

let c_max_ff = vecmax(cap) * 1e15
let c_min_ff = vecmin(cap) * 1e15
let ratio = c_max_ff / c_min_ff
let q_min = vecmin(qual)
let q_max = vecmax(qual)
print c_max_ff c_min_ff ratio q_min q_max

* unit table for the sizing, rows of tap_v c_ff q
shell rm -f unit_table.txt
let k = 0
while k < 24
  let tap_k = taps[k]
  let c_k = cap[k] * 1e15
  let q_k = qual[k]
  echo "$&tap_k $&c_k $&q_k" >> unit_table.txt
  let k = k + 1
end
.endc
.end
