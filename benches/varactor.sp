varactor: one pi_core varactor unit in RF mode, C and Q at 28 GHz over its gate-source voltage
* ============================================================================
* varactor.sp  C(V) and Q of one varactor unit, and the law of its transition
* ============================================================================
* Source and drain on the tap source, bulk on vss and the gate held at 0.6 V,
* where vmid sits at tt. The tap runs from -0.15 to 0.75 V, so Vgs runs from
* 0.75 V (inverted, Cmax) to -0.15 V (depleted, Cmin), wider than any tap of
* the DACs at any corner.
* Printed: Cmax and Cmin, Q at both ends, vgs_mid_v (Vgs where C crosses the
* middle of its range) and width_v (Vgs from 20 % to 80 % of the range). The
* varactor bias of the element is built to follow these two over temperature.
vgate vm 0 dc 0.6
vtap  rf 0 dc 0 ac 1
xunit rf vm rf 0 sg13_lv_nmos w=2u l=0.3u ng=2 rfmode=1 pre_layout=1
+ as=0.535p ad=0.535p ps=4.07u pd=4.07u

.control
* results live in the constant plot, since every ac run opens a plot of its own
set curplot = const
let gate = 0.6
let points = 91
let taps = 0.01 * vector(points) - 0.15
let cap = vector(points)
let qual = vector(points)
let omega = 2 * pi * 28e9
let k = 0
while k < points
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

* C falls as the tap rises, so each level is crossed once; interpolate the tap between points
let levels = vector(3)
let levels[0] = c_min_ff + 0.2 * (c_max_ff - c_min_ff)
let levels[1] = c_min_ff + 0.5 * (c_max_ff - c_min_ff)
let levels[2] = c_min_ff + 0.8 * (c_max_ff - c_min_ff)
let crossing = vector(3)
let found = vector(3) * 0
let j = 0
while j < 3
  let k = 1
  while k < points
    let upper = cap[k - 1] * 1e15
    let lower = cap[k] * 1e15
    if found[j] = 0
      if upper >= levels[j]
        if lower < levels[j]
          let crossing[j] = taps[k - 1] + (upper - levels[j]) / (upper - lower) * 0.01
          let found[j] = 1
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let vgs_mid_v = gate - crossing[1]
let width_v = crossing[0] - crossing[2]
if vecmin(found) = 1
  print c_max_ff c_min_ff ratio q_min q_max vgs_mid_v width_v
else
  echo "varactor: a level of C is not crossed over the tap sweep"
end

* unit table for the sizing, rows of tap_v c_ff q
shell rm -f unit_table.txt
let k = 0
while k < points
  let tap_k = taps[k]
  let c_k = cap[k] * 1e15
  let q_k = qual[k]
  echo "$&tap_k $&c_k $&q_k" >> unit_table.txt
  let k = k + 1
end
.endc
.end
