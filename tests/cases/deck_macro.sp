* ideal kit cells
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bx x vgnd v = v(a, vgnd)
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
by y vgnd v = v(vpwr, a)
.ends sky130_fd_sc_hd__inv_1

* wordline load
.subckt bitcell bl blb wl vdd vss
rwl wl vss 1g
rq q vss 1g
rqb qb vss 1g
.ends bitcell

* rising-edge register, master open while ck is low and slave while it is high
.subckt dff d ck q qn vdd vss
bm m vss i = (v(m) - v(d)) * (1 - v(ck)/v(vdd)) / 1k
cm m vss 10f
bs s vss i = (v(s) - v(m)) * v(ck)/v(vdd) / 1k
cs s vss 10f
rs s m 1g
bq q vss v = v(s)
bqn qn vss v = v(vdd) - v(s)
.ends dff

* every cycle starts 10 ns after the one before and a few ps later again, so a figure taken from the wrong cycle
* or the wrong edge differs from the scripted one

* sae and strobe in reads only, from the registered enables
.subckt control clk en wr trip ckb preb wen wlen rwlen rblpreb sae strobe vdd vss
.param late={50p*code}
bckb ckb vss v = v(clk)
vsaeraw saeraw vss pwl(0 0
+ {2.85n + late} 0 {2.95n + late} {vdd} {3.95n + late} {vdd} {4.05n + late} 0
+ {12.89n + late} 0 {12.99n + late} {vdd} {13.99n + late} {vdd} {14.09n + late} 0
+ {22.93n + late} 0 {23.03n + late} {vdd} {24.03n + late} {vdd} {24.13n + late} 0
+ {32.97n + late} 0 {33.07n + late} {vdd} {34.07n + late} {vdd} {34.17n + late} 0
+ {43.01n + late} 0 {43.11n + late} {vdd} {44.11n + late} {vdd} {44.21n + late} 0
+ {53.05n + late} 0 {53.15n + late} {vdd} {54.15n + late} {vdd} {54.25n + late} 0)
vstroberaw stroberaw vss pwl(0 0
+ {3.25n + late} 0 {3.35n + late} {vdd} {3.75n + late} {vdd} {3.85n + late} 0
+ {13.29n + late} 0 {13.39n + late} {vdd} {13.79n + late} {vdd} {13.89n + late} 0
+ {23.33n + late} 0 {23.43n + late} {vdd} {23.83n + late} {vdd} {23.93n + late} 0
+ {33.37n + late} 0 {33.47n + late} {vdd} {33.87n + late} {vdd} {33.97n + late} 0
+ {43.41n + late} 0 {43.51n + late} {vdd} {43.91n + late} {vdd} {44.01n + late} 0
+ {53.45n + late} 0 {53.55n + late} {vdd} {53.95n + late} {vdd} {54.05n + late} 0)
bsae sae vss v = v(saeraw) * v(en)/v(vdd) * (1 - v(wr)/v(vdd))
bstrobe strobe vss v = v(stroberaw) * v(en)/v(vdd) * (1 - v(wr)/v(vdd))
vpreb preb vss 0
rwen wen vss 1meg
rwlen wlen vss 1meg
rrwlen rwlen vss 1meg
rrblpreb rblpreb vss 1meg
.ends control

* rwl and wl15 every cycle, wl15 wider by 100 ps a code
.subckt row_decoder a0 a0n a1 a1n a2 a2n a3 a3n wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss
.param high={300p + 100p*code}
vrwl rwl vss pwl(0 0
+ 2.2n 0 2.3n {vdd} 3.3n {vdd} 3.4n 0
+ 12.21n 0 12.31n {vdd} 13.31n {vdd} 13.41n 0
+ 22.22n 0 22.32n {vdd} 23.32n {vdd} 23.42n 0
+ 32.23n 0 32.33n {vdd} 33.33n {vdd} 33.43n 0
+ 42.24n 0 42.34n {vdd} 43.34n {vdd} 43.44n 0
+ 52.25n 0 52.35n {vdd} 53.35n {vdd} 53.45n 0)
vwl15 wl15 vss pwl(0 0
+ 2.4n 0 2.5n {vdd} {2.5n + high} {vdd} {2.9n + high} 0
+ 12.42n 0 12.52n {vdd} {12.52n + high} {vdd} {12.92n + high} 0
+ 22.44n 0 22.54n {vdd} {22.54n + high} {vdd} {22.94n + high} 0
+ 32.46n 0 32.56n {vdd} {32.56n + high} {vdd} {32.96n + high} 0
+ 42.48n 0 42.58n {vdd} {42.58n + high} {vdd} {42.98n + high} 0
+ 52.5n 0 52.6n {vdd} {52.6n + high} {vdd} {53n + high} 0)
.ends row_decoder

.subckt trim_load rbl trim we vdd vss
rx x vss 1meg
.ends trim_load

.subckt write_bank rbl we vdd vss
rx x vss 1meg
.ends write_bank

* rbl falls every cycle, later by 50 ps a code
.subckt replica_column rbl rwl trim0 trim1 trim2 we rblpreb trip vdd vss
.param late={50p*code}
vrbl rbl vss pwl(0 {vdd}
+ {2.5n + late} {vdd} {2.6n + late} 0 {3.6n + late} 0 {3.7n + late} {vdd}
+ {12.53n + late} {vdd} {12.63n + late} 0 {13.63n + late} 0 {13.73n + late} {vdd}
+ {22.56n + late} {vdd} {22.66n + late} 0 {23.66n + late} 0 {23.76n + late} {vdd}
+ {32.59n + late} {vdd} {32.69n + late} 0 {33.69n + late} 0 {33.79n + late} {vdd}
+ {42.62n + late} {vdd} {42.72n + late} 0 {43.72n + late} 0 {43.82n + late} {vdd}
+ {52.65n + late} {vdd} {52.75n + late} 0 {53.75n + late} 0 {53.85n + late} {vdd})
btrip trip vss v = v(vdd) - v(rbl)
xt0 rbl trim0 we vdd vss trim_load
xt1a rbl trim1 we vdd vss trim_load
xt1b rbl trim1 we vdd vss trim_load
xt2a rbl trim2 we vdd vss trim_load
xt2b rbl trim2 we vdd vss trim_load
xt2c rbl trim2 we vdd vss trim_load
xt2d rbl trim2 we vdd vss trim_load
xwb rbl we vdd vss write_bank
.ends replica_column

* flips 200 ps after wl15 rises in the first write and 210 ps after in the second
.subckt far_cell bl blb wl vdd vss
vq qset vss pwl(0 {vdd} 2.55n {vdd} 2.75n 0 22.6n 0 22.8n {vdd})
vqb qbset vss pwl(0 0 2.55n 0 2.75n {vdd} 22.6n {vdd} 22.8n 0)
rq qset q 1k
rqb qbset qb 1k
.ends far_cell

* saei rises about 260 ps after sae, and the latch resolves about 100 ps later
.subckt sense_amp bl blb sae saet sa sab vdd vss
rsaed sae saed 10k
csaed saed vss 30f
bsaei saei vss v = v(vdd) * min(max((v(saed) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1)
bres res vss v = min(max((v(saed) - 0.65*v(vdd)) / (0.1*v(vdd)), 0), 1)
bsa sa vss v = v(bl) + v(res) * (v(vdd) * (1 + tanh((v(bl) - v(blb)) / 1m)) / 2 - v(bl))
bsab sab vss v = v(blb) + v(res) * (v(vdd) * (1 + tanh((v(blb) - v(bl)) / 1m)) / 2 - v(blb))
.ends sense_amp

* takes the latch while strobe is high
.subckt dout_latch sa sab strobe dout vdd vss
bq q vss i = (v(q) - v(vdd) * (1 + tanh((v(sa) - v(sab)) / 10m)) / 2) * v(strobe)/v(vdd) / 1k
cq q vss 10f
rq q vss 1g
bdout dout vss v = v(q)
.ends dout_latch

* cycles 0 to 2 hold 0 and cycles 3 to 5 hold 1. The bitlines part by dv0 to dv5 at sae and by half as much again
* at saei, the wrong way where dv is negative.
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen d sae strobe dout vdd vss
.param late={50p*code}
.param dv0={0.05 + 0.01*code}
.param dv1={(0.04 + 0.02*code) * (code == 0 ? -1 : 1)}
.param dv2={(0.025 + 0.03*code) * (code == 1 ? -1 : 1)}
.param dv3={(0.035 + 0.01*code) * (code == 0 ? -1 : 1)}
.param dv4={(0.03 + 0.025*code) * (code == 0 ? -1 : 1)}
.param dv5={(0.02 + 0.015*code) * (code == 2 ? -1 : 1)}
vshape shape vss pwl(0 0
+ {2.5n + late} 0 {2.75n + late} 1 {2.93n + late} 1 {2.98n + late} 1.5 {4n + late} 1.5 {4.2n + late} 0
+ {12.54n + late} 0 {12.79n + late} 1 {12.97n + late} 1 {13.02n + late} 1.5 {14.04n + late} 1.5 {14.24n + late} 0
+ {22.58n + late} 0 {22.83n + late} 1 {23.01n + late} 1 {23.06n + late} 1.5 {24.08n + late} 1.5 {24.28n + late} 0
+ {32.62n + late} 0 {32.87n + late} 1 {33.05n + late} 1 {33.1n + late} 1.5 {34.12n + late} 1.5 {34.32n + late} 0
+ {42.66n + late} 0 {42.91n + late} 1 {43.09n + late} 1 {43.14n + late} 1.5 {44.16n + late} 1.5 {44.36n + late} 0
+ {52.7n + late} 0 {52.95n + late} 1 {53.13n + late} 1 {53.18n + late} 1.5 {54.2n + late} 1.5 {54.4n + late} 0)
vdropbl dropbl vss pwl(0 {max(dv0, 0)} 10.9n {max(dv0, 0)} 11n {max(dv1, 0)}
+ 20.9n {max(dv1, 0)} 21n {max(dv2, 0)} 30.9n {max(dv2, 0)} 31n {max(-dv3, 0)}
+ 40.9n {max(-dv3, 0)} 41n {max(-dv4, 0)} 50.9n {max(-dv4, 0)} 51n {max(-dv5, 0)})
vdropblb dropblb vss pwl(0 {max(-dv0, 0)} 10.9n {max(-dv0, 0)} 11n {max(-dv1, 0)}
+ 20.9n {max(-dv1, 0)} 21n {max(-dv2, 0)} 30.9n {max(-dv2, 0)} 31n {max(dv3, 0)}
+ 40.9n {max(dv3, 0)} 41n {max(dv4, 0)} 50.9n {max(dv4, 0)} 51n {max(dv5, 0)})

* bitlines follow their scripts except in a column held idle (preb high)
bbl bl vss i = (v(bl) - v(vdd) + v(shape)*v(dropbl)) * (1 - v(preb)/v(vdd)) / 100
bblb blb vss i = (v(blb) - v(vdd) + v(shape)*v(dropblb)) * (1 - v(preb)/v(vdd)) / 100
cbl bl vss 150f
cblb blb vss 150f
* the other cells of the column, so that initial conditions on their nodes resolve
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss far_cell
xsense bl blb sae strobe sa sab vdd vss sense_amp
xout sa sab strobe dout vdd vss dout_latch
.ends column
