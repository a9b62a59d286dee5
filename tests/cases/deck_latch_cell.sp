* two clamped linear inverters
.subckt bitcell bl blb wl vdd vss
* the snm bench forces a node through 1 ohm, so the inverters drive through 1 Mohm
bqb qbdrive vss v = max({low_level}, min(v(vdd), v(vdd)/2 - {gain}*(v(q) - {q_trip})))
rqb qbdrive qb 1meg
bq qdrive vss v = max({low_level}, min(v(vdd), v(vdd)/2 - {gain}*(v(qb) - {qb_trip})))
rq qdrive q 1meg
.ends bitcell
