* registered enables, as in the macro, so the trim and bank units switch when they do there
xregcs csb ckb csq en vdd 0 dff
xregwe web ckb weq wr vdd 0 dff
* the other 20 registers and the clock wire, as loads on CKB
xrega0 0 ckb qa0 qan0 vdd 0 dff
xrega1 0 ckb qa1 qan1 vdd 0 dff
xrega2 0 ckb qa2 qan2 vdd 0 dff
xrega3 0 ckb qa3 qan3 vdd 0 dff
xregd0 0 ckb qd0 qdn0 vdd 0 dff
xregd1 0 ckb qd1 qdn1 vdd 0 dff
xregd2 0 ckb qd2 qdn2 vdd 0 dff
xregd3 0 ckb qd3 qdn3 vdd 0 dff
xregd4 0 ckb qd4 qdn4 vdd 0 dff
xregd5 0 ckb qd5 qdn5 vdd 0 dff
xregd6 0 ckb qd6 qdn6 vdd 0 dff
xregd7 0 ckb qd7 qdn7 vdd 0 dff
xregd8 0 ckb qd8 qdn8 vdd 0 dff
xregd9 0 ckb qd9 qdn9 vdd 0 dff
xregd10 0 ckb qd10 qdn10 vdd 0 dff
xregd11 0 ckb qd11 qdn11 vdd 0 dff
xregd12 0 ckb qd12 qdn12 vdd 0 dff
xregd13 0 ckb qd13 qdn13 vdd 0 dff
xregd14 0 ckb qd14 qdn14 vdd 0 dff
xregd15 0 ckb qd15 qdn15 vdd 0 dff
cckb ckb 0 20f

* device under test: control, decoder at word 15, replica column, critical column
xctl clk en wr trip ckb preb wen wlen rwlen rblpreb sae strobe vdd 0 control
xdec vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 row_decoder
xrep rbl rwl trim0 trim1 trim2 wr rblpreb trip vdd 0 replica_column
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen d sae strobe dout vdd 0 column

* the other 15 columns: cells on wordline 15, sense amplifiers on SAE, output latches on STROBE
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
xsaload0 vdd vdd sae strobe sal0 salb0 vdd 0 sense_amp
xsaload1 vdd vdd sae strobe sal1 salb1 vdd 0 sense_amp
xsaload2 vdd vdd sae strobe sal2 salb2 vdd 0 sense_amp
xsaload3 vdd vdd sae strobe sal3 salb3 vdd 0 sense_amp
xsaload4 vdd vdd sae strobe sal4 salb4 vdd 0 sense_amp
xsaload5 vdd vdd sae strobe sal5 salb5 vdd 0 sense_amp
xsaload6 vdd vdd sae strobe sal6 salb6 vdd 0 sense_amp
xsaload7 vdd vdd sae strobe sal7 salb7 vdd 0 sense_amp
xsaload8 vdd vdd sae strobe sal8 salb8 vdd 0 sense_amp
xsaload9 vdd vdd sae strobe sal9 salb9 vdd 0 sense_amp
xsaload10 vdd vdd sae strobe sal10 salb10 vdd 0 sense_amp
xsaload11 vdd vdd sae strobe sal11 salb11 vdd 0 sense_amp
xsaload12 vdd vdd sae strobe sal12 salb12 vdd 0 sense_amp
xsaload13 vdd vdd sae strobe sal13 salb13 vdd 0 sense_amp
xsaload14 vdd vdd sae strobe sal14 salb14 vdd 0 sense_amp
xoutload0 vdd vdd strobe outl0 vdd 0 dout_latch
xoutload1 vdd vdd strobe outl1 vdd 0 dout_latch
xoutload2 vdd vdd strobe outl2 vdd 0 dout_latch
xoutload3 vdd vdd strobe outl3 vdd 0 dout_latch
xoutload4 vdd vdd strobe outl4 vdd 0 dout_latch
xoutload5 vdd vdd strobe outl5 vdd 0 dout_latch
xoutload6 vdd vdd strobe outl6 vdd 0 dout_latch
xoutload7 vdd vdd strobe outl7 vdd 0 dout_latch
xoutload8 vdd vdd strobe outl8 vdd 0 dout_latch
xoutload9 vdd vdd strobe outl9 vdd 0 dout_latch
xoutload10 vdd vdd strobe outl10 vdd 0 dout_latch
xoutload11 vdd vdd strobe outl11 vdd 0 dout_latch
xoutload12 vdd vdd strobe outl12 vdd 0 dout_latch
xoutload13 vdd vdd strobe outl13 vdd 0 dout_latch
xoutload14 vdd vdd strobe outl14 vdd 0 dout_latch

* wires as in the macro, and the precharge and write gates of the other columns
csae sae 0 12f
cstrobe strobe 0 12f
cpreb preb 0 60f
cwen wen 0 60f
xload dout 0 0 vio vio doutb sky130_fd_sc_hd__inv_1
cload dout 0 10f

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
