* read static noise margin of the bitcell
vd vdd 0 {vdd}
xc vdd vdd vdd vdd 0 bitcell

* diagonal sweep
* each half-cell is traced along the lines QB - Q = w, so both curves share one w grid
* and the gap between them along Q + QB is the diagonal of the square at that w
vs s 0 0
bq fq 0 v = v(xc.qb) - {vdd}*v(s)
bqb fqb 0 v = v(xc.q) + {vdd}*v(s)
rq fq xc.q 1
rqb fqb xc.qb 1e12

.control
set num_threads=1

* right half-cell, Q forced
dc vs -1 1 0.002
let right = v(xc.q) + v(xc.qb)
let right_inside = v(xc.q) le v(vdd) + 1m and v(xc.q) ge -1m

* left half-cell, QB forced
alter rq = 1e12
alter rqb = 1
dc vs -1 1 0.002
let left = v(xc.q) + v(xc.qb)
let left_inside = v(xc.qb) le v(vdd) + 1m and v(xc.qb) ge -1m

* largest square in each lobe
* beyond the stable points one forced node leaves the supply range, and that tail is no lobe
let gap = (dc1.right - left) * dc1.right_inside * left_inside
let snm_q0_mv = 1000 * vecmax(gap) / 2
let snm_q1_mv = 1000 * vecmax(-gap) / 2
let read_snm_mv = snm_q0_mv
if snm_q1_mv < snm_q0_mv
  let read_snm_mv = snm_q1_mv
end
echo "snm_q0_mv = $&snm_q0_mv"
echo "snm_q1_mv = $&snm_q1_mv"
echo "read_snm_mv = $&read_snm_mv"
.endc
.end
