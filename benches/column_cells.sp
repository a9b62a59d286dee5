* column cells: bitline capacitance, read of 1, write of 0, precharge restore and read of 0

.param cwire=18.5f

vdd vdd 0 {vdd}

* control edges through kit buffers
vprein prein 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.0n {vdd} 1.05n 0 1.3n 0 1.35n {vdd} 2.2n {vdd} 2.25n 0
+ 3.3n 0 3.35n {vdd} 5.4n {vdd} 5.45n 0 7.3n 0 7.35n {vdd} 8.2n {vdd} 8.25n 0)
vwlin wlin 0 pwl(0 0 1.4n 0 1.45n {vdd} 1.7n {vdd} 1.75n 0 3.5n 0 3.55n {vdd} 5.1n {vdd} 5.15n 0
+ 7.4n 0 7.45n {vdd} 7.7n {vdd} 7.75n 0)
vsaein saein 0 pwl(0 0 1.7n 0 1.75n {vdd} 2.6n {vdd} 2.65n 0 7.7n 0 7.75n {vdd} 8.6n {vdd} 8.65n 0)
vstrobein strobein 0 pwl(0 0 1.85n 0 1.9n {vdd} 2.2n {vdd} 2.25n 0 7.85n 0 7.9n {vdd} 8.2n {vdd} 8.25n 0)
vwenin wenin 0 pwl(0 0 3.6n 0 3.65n {vdd} 5.2n {vdd} 5.25n 0)
xbpre prein 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xbwl wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
xbsae saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbstrobe strobein 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbwen wenin 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

* column: the accessed cell, 15 idle cells and the periphery
xc0 bl blb wl vdd 0 bitcell
xc1 bl blb 0 vdd 0 bitcell
xc2 bl blb 0 vdd 0 bitcell
xc3 bl blb 0 vdd 0 bitcell
xc4 bl blb 0 vdd 0 bitcell
xc5 bl blb 0 vdd 0 bitcell
xc6 bl blb 0 vdd 0 bitcell
xc7 bl blb 0 vdd 0 bitcell
xc8 bl blb 0 vdd 0 bitcell
xc9 bl blb 0 vdd 0 bitcell
xc10 bl blb 0 vdd 0 bitcell
xc11 bl blb 0 vdd 0 bitcell
xc12 bl blb 0 vdd 0 bitcell
xc13 bl blb 0 vdd 0 bitcell
xc14 bl blb 0 vdd 0 bitcell
xc15 bl blb 0 vdd 0 bitcell
xpre bl blb preb vdd precharge
xwd bl blb 0 wen vdd 0 write_driver
xsa bl blb sae strobe sa sab vdd 0 sense_amp
xdl sa sab strobe dout vdd 0 dout_latch
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* wire load brings C_BL to the top of its range, 35 fF
cwbl bl 0 {cwire}
cwblb blb 0 {cwire}

* the accessed cell holds 1 and is written with 0, the idle cells hold 0, DOUT starts at 0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xdl.q)=0 v(xdl.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

* 2 fC drawn from BLB with the precharge off gives its capacitance
iprobe blb 0 pwl(0 0 0.5n 0 0.51n 10u 0.7n 10u 0.71n 0)

.tran 5p 9.5n

.meas tran blb_before find v(blb) at=0.45n
.meas tran blb_after find v(blb) at=0.95n
.meas tran c_bl_ff param='2e-15 / (blb_before - blb_after) * 1e15'

* read of 1, and DOUT held through the write of 0
.meas tran sae_rise when v(sae)={vdd/2} rise=1
.meas tran read_dv_mv find par('(v(bl) - v(blb)) * 1000') at=1.85n
.meas tran strobe_rise when v(strobe)={vdd/2} rise=1
.meas tran dout_rise when v(dout)={vdd/2} rise=1
.meas tran sae_to_dout_rise_ns param='(dout_rise - sae_rise) * 1e9'
.meas tran strobe_to_dout_rise_ns param='(dout_rise - strobe_rise) * 1e9'
.meas tran sa_write_min_v min v(sa) from=3.6n to=5.3n
.meas tran dout_held_v min v(dout) from=2.8n to=7.8n

.meas tran wen_rise when v(wen)={vdd/2} rise=1
.meas tran bl_low when v(bl)=0.2 fall=1 from=3.6n
.meas tran write_ns param='(bl_low - wen_rise) * 1e9'
.meas tran q_written_v find v(xc0.q) at=5.1n

.meas tran preb_fall when v(preb)={vdd/2} fall=3
.meas tran bl_high when v(bl)={vdd - 0.05} rise=1 from=5.4n
.meas tran blb_high when v(blb)={vdd - 0.05} rise=1 from=5.4n
.meas tran restore_ns param='(max(bl_high, blb_high) - preb_fall) * 1e9'

* read of the written 0
.meas tran sae_rise_again when v(sae)={vdd/2} rise=2
.meas tran strobe_rise_again when v(strobe)={vdd/2} rise=2
.meas tran dout_fall when v(dout)={vdd/2} fall=1
.meas tran sae_to_dout_fall_ns param='(dout_fall - sae_rise_again) * 1e9'
.meas tran strobe_to_dout_fall_ns param='(dout_fall - strobe_rise_again) * 1e9'

.end
