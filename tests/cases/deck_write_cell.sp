* latch written from bl alone
.subckt bitcell bl blb wl vdd vss
* q sits halfway between its inverter and bl, so the inverter from q switches at (vdd + bl_trip)/2
bqb qbdrive vss v = max(0, min(v(vdd), v(vdd)/2 - 100*(v(q) - {(vdd + bl_trip)/2})))
rqb qbdrive qb 10k
bq qdrive vss v = max(0, min(v(vdd), v(vdd)/2 - 100*(v(qb) - v(vdd)/2)))
rq qdrive q 10k
raccess bl q 10k
.ends bitcell
