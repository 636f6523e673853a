* shielded differential routes: the capacitance of P and of N, each driven alone at 10 MHz, and the coupling from P to N

* Both lines sit on sources at 0.25 V and VSS at ground, so a line's source current is that of its capacitance to the
* shields and to the other line
Vcm cm 0 0.25

* route_straight
Xstraight p_straight n_straight 0 route_straight
Vp_straight p_straight cm 0 ac 0
Vn_straight n_straight cm 0 ac 0

* route_bends
Xbends p_bends n_bends 0 route_bends
Vp_bends p_bends cm 0 ac 0
Vn_bends n_bends cm 0 ac 0

* route_long
Xlong p_long n_long 0 route_long
Vp_long p_long cm 0 ac 0
Vn_long n_long cm 0 ac 0

* route_narrow
Xnarrow p_narrow n_narrow 0 route_narrow
Vp_narrow p_narrow cm 0 ac 0
Vn_narrow n_narrow cm 0 ac 0

.control
set num_threads=1
* Results live in the constant plot, because every ac below opens a plot of its own
setplot const
let omega = 2 * pi * 10e6
set routes = ( straight bends long narrow )

* Centreline length in um of each route, summed over the runs of its path in cells/primitives.toml
* A left turn shortens the line on the left (P) by twice its offset from the centreline and lengthens N by as much, and a
* right turn the other way round. route_bends turns left, right, right, left and route_long left, right, so P and N come
* out as long as the centreline. route_narrow turns right, left, right, so its P is one line pitch (0.41 um) longer than
* the centreline and its N one pitch shorter, and the imbalance reads that difference.
compose lengths values 40 115 550 81.5

let caps_p = vector(4)
let caps_n = vector(4)
let caps_pn = vector(4)
let k = 0
foreach route $routes
  alter vp_$route acmag = 1
  ac lin 1 10meg 10meg
  let caps_p[k] = -imag(i(vp_$route)) / omega
  let caps_pn[k] = imag(i(vn_$route)) / omega
  alter vp_$route acmag = 0

  alter vn_$route acmag = 1
  ac lin 1 10meg 10meg
  let caps_n[k] = -imag(i(vn_$route)) / omega
  alter vn_$route acmag = 0

  let cp_ff = caps_p[k] * 1e15
  let cn_ff = caps_n[k] * 1e15
  let cpn_ff = caps_pn[k] * 1e15
  echo "route_$route  C_P $&cp_ff fF  C_N $&cn_ff fF  C_PN $&cpn_ff fF"
  let k = k + 1
end

* FIGURES
* A route that reads no capacitance is a netlist without its wiring, such as the schematic's, and must void the run
setplot const
let least = vecmin(caps_p)
if vecmin(caps_n) < least
  let least = vecmin(caps_n)
end
if least < 1e-18
  echo "Error: a route reads under 1 aF on P or N, so its netlist holds no wiring"
else
  let larger = (caps_p + caps_n + abs(caps_p - caps_n)) / 2
  let per_um = vecmax(larger / lengths) * 1e15
  let imbalance = vecmax(abs(caps_p - caps_n) / ((caps_p + caps_n) / 2)) * 100
  let coupling = vecmax(caps_pn / caps_p) * 100
  echo "cap_ff_per_um = $&per_um"
  echo "imbalance_pct = $&imbalance"
  echo "coupling_pct = $&coupling"
end
.endc
.end
