* bitline write trip voltage of the bitcell
vd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
xc bl blb wl vdd 0 bitcell

* BL follows the sweep from VDD down to 0
vs s 0 1
ebl bl 0 s 0 {vdd}

* cell holds 1 on Q
.nodeset v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
dc vs 1 0 -0.0005

* stored state at the first point
* a failed operating point leaves the cell metastable, and then no figure is printed
let high = v(xc.q)[0] / v(vdd)[0]
let low = v(xc.qb)[0] / v(vdd)[0]
echo "start_q_fraction = $&high"
echo "start_qb_fraction = $&low"

* first point of the sweep at which the cell has flipped
let flipped = v(xc.q) lt v(xc.qb)
let flips = vecmax(flipped)
if high > 0.9 and low < 0.1 and flips > 0.5
  let trip_v = vecmax(v(bl) * flipped)
  echo "trip_v = $&trip_v"
else
  echo "no write trip: the cell did not start with Q high or never flipped"
end
.endc
.end
