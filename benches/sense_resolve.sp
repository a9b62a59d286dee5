sense amplifier resolves a 20 mV bitline split either way

.param split=20m

vdd vdd 0 {vdd}

* bitlines of 30 fF through 2k; the lower one steps down by the split
vbl blsource 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - (abs(split) - split) / 2})
vblb blbsource 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - (abs(split) + split) / 2})
rbl blsource bl 2k
rblb blbsource blb 2k
cbl bl 0 30f
cblb blb 0 30f

* enables from 100 ps edges through 2k, the tail 200 ps after the isolation
vsae saesource 0 pwl(0 0 1.5n 0 1.6n {vdd})
rsae saesource sae 2k
vsaet saetsource 0 pwl(0 0 1.7n 0 1.8n {vdd})
rsaet saetsource saet 2k

* output latch inputs
csa sa 0 5f
csab sab 0 5f

xsa bl blb sae saet sa sab vdd 0 sense_amp

* resolved_pct is the worse of the two splits, as a signed share of VDD: negative when a split resolves the wrong way
.control
set num_threads=1
alterparam split = 20m
reset
tran 5p 3.5n
let split = v(sa) - v(sab)
meas tran split_high find split at=3.4n
set high = $&split_high
alterparam split = -20m
reset
tran 5p 3.5n
let split = v(sa) - v(sab)
meas tran split_low find split at=3.4n
set low = $&split_low
let right_high = $high
let right_low = 0 - $low
let worst = right_high
if right_low < right_high
  let worst = right_low
end
let resolved_pct = 100 * worst / v(vdd)[0]
echo "resolved_pct = $&resolved_pct"
.endc

.end
