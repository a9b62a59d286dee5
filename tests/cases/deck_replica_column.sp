* replica column: TRIP follows RWL through an RC of trip_rc, then a sharp threshold at VDD/2
.subckt replica_column rbl rwl trim0 trim1 trim2 we rblpreb trip vdd vss
bfollow follow vss v = v(rwl, vss)
rdelay follow slow 1k
cdelay slow vss {trip_rc / 1k}
btrip trip vss v = v(vdd) * (1 + {trip_sign} * tanh(50 * (v(slow) - v(vdd) / 2))) / 2
rrbl vdd rbl 1k
.ends replica_column
