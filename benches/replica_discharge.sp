replica bitline discharge from RWL to TRIP at code 4

vdd vdd 0 {vdd}

* code 4 and a read, each pin through 1k
vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 {vdd}
vwe wesource 0 0
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rwe wesource we 1k

* precharge released at 1 ns, replica wordline up at 2 ns, both with 100 ps edges through 1k
vpre presource 0 pwl(0 0 1n 0 1.1n {vdd})
rpre presource rblpreb 1k
vrwl rwlsource 0 pwl(0 0 2n 0 2.1n {vdd})
rrwl rwlsource rwl 1k

* control input on TRIP
ctrip trip 0 5f

xrep rbl rwl trim0 trim1 trim2 we rblpreb trip vdd 0 replica_column

.control
set num_threads=1
tran 5p 8n
meas tran rwl_at when v(rwl)={vdd/2} rise=1
meas tran trip_at when v(trip)={vdd/2} rise=1
let trip_ns = (trip_at - rwl_at) * 1e9
echo "trip_ns = $&trip_ns"
.endc

.end
