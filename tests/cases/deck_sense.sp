* ideal kit cells
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bx x vgnd v = v(a, vgnd)
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
by y vgnd v = v(vpwr, a)
.ends sky130_fd_sc_hd__inv_1

* precharge through 1k while preb is low
.subckt precharge bl blb preb vdd
bbl vdd bl i = v(vdd, bl) * (1 - v(preb)/v(vdd)) / 1k
bblb vdd blb i = v(vdd, blb) * (1 - v(preb)/v(vdd)) / 1k
.ends precharge

* comparator: once the tail enable saet rises, sa falls if blb - bl exceeds sa_offset, and the outputs part by sa_swing of vdd
.subckt sense_amp bl blb sae saet sa sab vdd vss
bsa sa vss v = v(vdd) * (1 - {sa_swing} * v(saet)/v(vdd) * (1 - tanh(100*(v(bl) - v(blb) + {sa_offset})))/2)
bsab sab vss v = v(vdd) * (1 - {sa_swing} * v(saet)/v(vdd) * (1 + tanh(100*(v(bl) - v(blb) + {sa_offset})))/2)
.ends sense_amp

.subckt dout_latch sa sab strobe dout vdd vss
bdout dout vss v = v(sa, vss)
.ends dout_latch
