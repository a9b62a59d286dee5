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
.ends bitcell

* sae in the read cycles, 350 ps after rbl falls
.subckt control clk en wr trip ckb preb wen wlen rwlen rblpreb sae strobe vdd vss
vsae sae vss pulse(0 {vdd} {12.85e-9 + 50e-12*code} 100p 100p 1n 20n)
vpreb preb vss 0
rckb ckb vss 1meg
rwen wen vss 1meg
rwlen wlen vss 1meg
rrwlen rwlen vss 1meg
rrblpreb rblpreb vss 1meg
rstrobe strobe vss 1meg
.ends control

* rwl every cycle, wl15 200 ps later and wider by 100 ps a code
.subckt row_decoder a0 a0n a1 a1n a2 a2n a3 a3n wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss
vrwl rwl vss pulse(0 {vdd} 2.2n 100p 100p 1n 10n)
vwl15 wl15 vss pulse(0 {vdd} 2.4n 100p 400p {300e-12 + 100e-12*code} 10n)
.ends row_decoder

.subckt trim_load rbl trim we vdd vss
rx x vss 1meg
.ends trim_load

* rbl falls 300 ps after rwl, later by 50 ps a code
.subckt replica_column rbl rwl trim0 trim1 trim2 we rblpreb trip vdd vss
vrbl rbl vss pulse({vdd} 0 {2.5e-9 + 50e-12*code} 100p 100p 1n 10n)
vtrip trip vss pulse(0 {vdd} {2.54e-9 + 50e-12*code} 100p 100p 1n 10n)
xt0 rbl trim0 we vdd vss trim_load
xt1a rbl trim1 we vdd vss trim_load
xt1b rbl trim1 we vdd vss trim_load
xt2a rbl trim2 we vdd vss trim_load
xt2b rbl trim2 we vdd vss trim_load
xt2c rbl trim2 we vdd vss trim_load
xt2d rbl trim2 we vdd vss trim_load
xwb0 rbl vss we vdd vss trim_load
xwb1 rbl vss we vdd vss trim_load
xwb2 rbl vss we vdd vss trim_load
xwb3 rbl vss we vdd vss trim_load
xwb4 rbl vss we vdd vss trim_load
xwb5 rbl vss we vdd vss trim_load
xwb6 rbl vss we vdd vss trim_load
xwb7 rbl vss we vdd vss trim_load
xwb8 rbl vss we vdd vss trim_load
xwb9 rbl vss we vdd vss trim_load
xwb10 rbl vss we vdd vss trim_load
xwb11 rbl vss we vdd vss trim_load
xwb12 rbl vss we vdd vss trim_load
xwb13 rbl vss we vdd vss trim_load
xwb14 rbl vss we vdd vss trim_load
xwb15 rbl vss we vdd vss trim_load
xwb16 rbl vss we vdd vss trim_load
xwb17 rbl vss we vdd vss trim_load
xwb18 rbl vss we vdd vss trim_load
xwb19 rbl vss we vdd vss trim_load
xwb20 rbl vss we vdd vss trim_load
xwb21 rbl vss we vdd vss trim_load
xwb22 rbl vss we vdd vss trim_load
xwb23 rbl vss we vdd vss trim_load
xwb24 rbl vss we vdd vss trim_load
xwb25 rbl vss we vdd vss trim_load
xwb26 rbl vss we vdd vss trim_load
xwb27 rbl vss we vdd vss trim_load
xwb28 rbl vss we vdd vss trim_load
xwb29 rbl vss we vdd vss trim_load
xwb30 rbl vss we vdd vss trim_load
xwb31 rbl vss we vdd vss trim_load
.ends replica_column

* flips 200 ps after wl15 rises in the first write and 250 ps after in the second
.subckt far_cell bl blb wl vdd vss
vq qset vss pwl(0 {vdd} 2.55n {vdd} 2.75n 0 22.6n 0 22.8n {vdd})
vqb qbset vss pwl(0 0 2.55n 0 2.75n {vdd} 22.6n {vdd} 22.8n 0)
rq qset q 1k
rqb qbset qb 1k
.ends far_cell

* bitlines follow their scripts except in a column held idle (preb high)
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen d sae strobe dout vdd vss
vblset blset vss pulse({vdd} {vdd - 0.04 - 0.02*code} 12.45n 200p 200p 2n 40n)
vblbset blbset vss pulse({vdd} {vdd - 0.025 - 0.03*code} 32.45n 200p 200p 2n 40n)
bbl bl vss i = v(bl, blset) * (1 - v(preb)/v(vdd)) / 100
bblb blb vss i = v(blb, blbset) * (1 - v(preb)/v(vdd)) / 100
cbl bl vss 150f
cblb blb vss 150f
xcell15 bl blb wl15 vdd vss far_cell

* read 0 fails at code 0, read 1 at codes 0 and 1
vdout dout vss pwl(0 0 14n 0 14.1n {vdd*floor(1/(code + 1))} 34n {vdd*floor(1/(code + 1))} 34.1n {vdd*(1 - floor(3/(code + 2)))})
.ends column
