write pulse against the far cell's flip
.include spice/column.spice
.include spice/row_decoder.spice

.param code=4
.param t0={vdd*(code-2*floor(code/2))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*floor(code/4)}

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* pins through kit buffers, 10 ns cycles: write 0, read, write 1, read, all at word 15
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
ven ens 0 {vdd}
* the first write comes from the read state: the registered write enable rises just after the first clock edge
vwr wrs 0 pwl(0 0 2.2n 0 2.3n {vdd} 10.9n {vdd} 11n 0 20.9n 0 21n {vdd} 30.9n {vdd} 31n 0)
vd ds 0 pwl(0 0 20.9n 0 21n {vdd})
vtrim0 t0s 0 {t0}
vtrim1 t1s 0 {t1}
vtrim2 t2s 0 {t2}
xbclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xben ens 0 0 vio vio en sky130_fd_sc_hd__buf_2
xbwr wrs 0 0 vio vio wr sky130_fd_sc_hd__buf_2
xbd ds 0 0 vio vio d sky130_fd_sc_hd__buf_2
xbt0 t0s 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2

* device under test: control, decoder at word 15, replica column, critical column
xctl clk en wr trip ckb preb wen wlen rwlen rblpreb sae strobe vdd 0 control
xdec vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 row_decoder
xrep rbl rwl trim0 trim1 trim2 wr rblpreb trip vdd 0 replica_column
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen d sae strobe dout vdd 0 column
* the other 15 columns as loads on the shared lines and on wordline 15
xwl15load0 vdd vdd wl15 vdd 0 bitcell
xwl15load1 vdd vdd wl15 vdd 0 bitcell
xwl15load2 vdd vdd wl15 vdd 0 bitcell
xwl15load3 vdd vdd wl15 vdd 0 bitcell
xwl15load4 vdd vdd wl15 vdd 0 bitcell
xwl15load5 vdd vdd wl15 vdd 0 bitcell
xwl15load6 vdd vdd wl15 vdd 0 bitcell
xwl15load7 vdd vdd wl15 vdd 0 bitcell
xwl15load8 vdd vdd wl15 vdd 0 bitcell
xwl15load9 vdd vdd wl15 vdd 0 bitcell
xwl15load10 vdd vdd wl15 vdd 0 bitcell
xwl15load11 vdd vdd wl15 vdd 0 bitcell
xwl15load12 vdd vdd wl15 vdd 0 bitcell
xwl15load13 vdd vdd wl15 vdd 0 bitcell
xwl15load14 vdd vdd wl15 vdd 0 bitcell
csae sae 0 87f
cpreb preb 0 60f
cwen wen 0 60f
cstrobe strobe 0 82f
xload dout 0 0 vio vio doutb sky130_fd_sc_hd__inv_1
cload dout 0 10f

* the write bank starts discharged, as after a long run of reads, and the trim units are left to their keepers
* because the extraction cannot name the X nets of interchangeable units
.ic v(xrep.xwb.x)=0
* far cell of the critical column holds 1, so the first write flips it
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

* cells that no cycle writes start from stored data, because the operating point leaves them at mid-rail,
* where their access devices load the wordline as no written cell does
.ic v(xwl15load0.q)=0 v(xwl15load0.qb)={vdd}
.ic v(xwl15load1.q)={vdd} v(xwl15load1.qb)=0
.ic v(xwl15load2.q)=0 v(xwl15load2.qb)={vdd}
.ic v(xwl15load3.q)={vdd} v(xwl15load3.qb)=0
.ic v(xwl15load4.q)=0 v(xwl15load4.qb)={vdd}
.ic v(xwl15load5.q)={vdd} v(xwl15load5.qb)=0
.ic v(xwl15load6.q)=0 v(xwl15load6.qb)={vdd}
.ic v(xwl15load7.q)={vdd} v(xwl15load7.qb)=0
.ic v(xwl15load8.q)=0 v(xwl15load8.qb)={vdd}
.ic v(xwl15load9.q)={vdd} v(xwl15load9.qb)=0
.ic v(xwl15load10.q)=0 v(xwl15load10.qb)={vdd}
.ic v(xwl15load11.q)={vdd} v(xwl15load11.qb)=0
.ic v(xwl15load12.q)=0 v(xwl15load12.qb)={vdd}
.ic v(xwl15load13.q)={vdd} v(xwl15load13.qb)=0
.ic v(xwl15load14.q)=0 v(xwl15load14.qb)={vdd}
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0

.tran 20p 40n 0 20p
.control
set num_threads=1
option noinit
foreach c 0 7
  alterparam code=$c
  reset
  tran 20p 40n 0 20p
  meas tran supply find v(vdd) at=1n
  meas tran wlr1 when v(wl15)={vdd/2} rise=1
  meas tran flip1 when v(xcol.xcell15.q)=v(xcol.xcell15.qb) cross=1
  meas tran wlf1 when v(wl15)={vdd/2} fall=1
  meas tran wlr3 when v(wl15)={vdd/2} rise=3
  meas tran flip3 when v(xcol.xcell15.q)=v(xcol.xcell15.qb) cross=2
  meas tran wlf3 when v(wl15)={vdd/2} fall=3
  meas tran out0 find v(dout) at=19.9n
  meas tran out1 find v(dout) at=39.9n
  let margin1 = (wlf1-flip1)*1e12
  let margin3 = (wlf3-flip3)*1e12
  let ratio1 = (wlf1-wlr1)/(flip1-wlr1)
  let ratio3 = (wlf3-wlr3)/(flip3-wlr3)
  echo "flip_to_wl_fall_code{$c}_ps = $&margin1"
  echo "flip_to_wl_fall_code{$c}_ps = $&margin3"
  echo "write_pulse_ratio = $&ratio1"
  echo "write_pulse_ratio = $&ratio3"
  let read0 = out0 lt supply/2
  let read1 = out1 gt supply/2
  echo "reads_right_code{$c} = $&read0"
  echo "reads_right_code{$c} = $&read1"
end
.endc
.end
