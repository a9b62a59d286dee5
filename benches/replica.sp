replica timing and differential at trim codes 0 and 4
.include spice/column.spice
.include spice/row_decoder.spice

.param code=4
.param t0={vdd*(code-2*floor(code/2))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*floor(code/4)}

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* pins through kit buffers, 10 ns cycles at word 15: write 0, read, read, write 1, read, read
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vcsb csbs 0 0
vweb webs 0 pwl(0 0 6.9n 0 7n {vdd} 26.9n {vdd} 27n 0 36.9n 0 37n {vdd})
vd ds 0 pwl(0 0 26.9n 0 27n {vdd})
vtrim0 t0s 0 {t0}
vtrim1 t1s 0 {t1}
vtrim2 t2s 0 {t2}
xbclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbcsb csbs 0 0 vio vio csb sky130_fd_sc_hd__buf_2
xbweb webs 0 0 vio vio web sky130_fd_sc_hd__buf_2
xbd ds 0 0 vio vio d sky130_fd_sc_hd__buf_2
xbt0 t0s 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2

.include benches/replica_circuit.spice

* quiet column at rest: a 200 mV step on its bitline gives C_BL from the charge drawn
* the 2k source resistance keeps the current smooth, so its integral does not depend on the time step
vstep stepq 0 pwl(0 {vdd} 5n {vdd} 5.2n {vdd-0.2})
rstep stepq blq 2k
vblbq blbq 0 {vdd}
xcolq blq blbq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 doutq vdd 0 column

* quiet column cells from stored data too
.ic v(xcolq.xcell0.q)=0 v(xcolq.xcell0.qb)={vdd}
.ic v(xcolq.xcell1.q)={vdd} v(xcolq.xcell1.qb)=0
.ic v(xcolq.xcell2.q)=0 v(xcolq.xcell2.qb)={vdd}
.ic v(xcolq.xcell3.q)={vdd} v(xcolq.xcell3.qb)=0
.ic v(xcolq.xcell4.q)=0 v(xcolq.xcell4.qb)={vdd}
.ic v(xcolq.xcell5.q)={vdd} v(xcolq.xcell5.qb)=0
.ic v(xcolq.xcell6.q)=0 v(xcolq.xcell6.qb)={vdd}
.ic v(xcolq.xcell7.q)={vdd} v(xcolq.xcell7.qb)=0
.ic v(xcolq.xcell8.q)=0 v(xcolq.xcell8.qb)={vdd}
.ic v(xcolq.xcell9.q)={vdd} v(xcolq.xcell9.qb)=0
.ic v(xcolq.xcell10.q)=0 v(xcolq.xcell10.qb)={vdd}
.ic v(xcolq.xcell11.q)={vdd} v(xcolq.xcell11.qb)=0
.ic v(xcolq.xcell12.q)=0 v(xcolq.xcell12.qb)={vdd}
.ic v(xcolq.xcell13.q)={vdd} v(xcolq.xcell13.qb)=0
.ic v(xcolq.xcell14.q)=0 v(xcolq.xcell14.qb)={vdd}
.ic v(xcolq.xcell15.q)={vdd} v(xcolq.xcell15.qb)=0

* step control as in the pattern bench
.options klu trtol=0.4 bypass=1
.tran 20p 60n 0 1n
.control
set num_threads=1
option noinit
foreach c 0 4
  alterparam code=$c
  reset
  tran 20p 60n 0 1n
  meas tran supply find v(vdd) at=1n

  * reads of 0 after a write and after a read, then of 1: signed, positive toward the stored data
  meas tran bl1 find v(bl) when v(sae)={vdd/2} rise=1
  meas tran blb1 find v(blb) when v(sae)={vdd/2} rise=1
  meas tran bl2 find v(bl) when v(sae)={vdd/2} rise=2
  meas tran blb2 find v(blb) when v(sae)={vdd/2} rise=2
  meas tran bl3 find v(bl) when v(sae)={vdd/2} rise=3
  meas tran blb3 find v(blb) when v(sae)={vdd/2} rise=3
  meas tran bl4 find v(bl) when v(sae)={vdd/2} rise=4
  meas tran blb4 find v(blb) when v(sae)={vdd/2} rise=4
  let dv_write0 = (blb1-bl1)*1000
  let dv_read0 = (blb2-bl2)*1000
  let dv_write1 = (bl3-blb3)*1000
  let dv_read1 = (bl4-blb4)*1000
  echo "dv_code{$c}_mv = $&dv_write0"
  echo "dv_code{$c}_mv = $&dv_read0"
  echo "dv_code{$c}_mv = $&dv_write1"
  echo "dv_code{$c}_mv = $&dv_read1"
  echo "dv_after_write_code{$c}_mv = $&dv_write0 $&dv_write1"
  echo "dv_after_read_code{$c}_mv = $&dv_read0 $&dv_read1"

  * latch nodes as the isolation turns off
  meas tran sa1 find v(xcol.sa) when v(xcol.xsense.saei)={vdd/2} rise=1
  meas tran sab1 find v(xcol.sab) when v(xcol.xsense.saei)={vdd/2} rise=1
  meas tran sa3 find v(xcol.sa) when v(xcol.xsense.saei)={vdd/2} rise=3
  meas tran sab3 find v(xcol.sab) when v(xcol.xsense.saei)={vdd/2} rise=3
  let latch0 = (sab1-sa1)*1000
  let latch1 = (sa3-sab3)*1000
  echo "latch_code{$c}_mv = $&latch0 $&latch1"

  meas tran out1 find v(dout) at=21.9n
  meas tran out2 find v(dout) at=31.9n
  meas tran out3 find v(dout) at=51.9n
  meas tran out4 find v(dout) at=59.9n
  let right = (out1 lt supply/2) + (out2 lt supply/2) + (out3 gt supply/2) + (out4 gt supply/2)
  echo "reads_right_code{$c} = $&right"

  if $c = 0
    meas tran wl_at_sae find v(wl15) when v(sae)={vdd/2} rise=2
    let far_wl_pct = wl_at_sae/supply*100
    echo "far_wl_at_sae_pct = $&far_wl_pct"
  end
  if $c = 4
    * window terms of the read after a read of 0
    meas tran clk_at when v(clk)={vdd/2} rise=3
    meas tran rwl_at when v(rwl)={vdd/2} rise=3
    meas tran wl_at when v(wl15)={vdd/2} rise=3
    meas tran rbl_at when v(rbl)={vdd/2} fall=3
    meas tran sae_at when v(sae)={vdd/2} rise=2
    let trip_ps = (rbl_at - rwl_at)*1e12
    let sae_ns = (sae_at - clk_at)*1e9
    let lead_ps = (wl_at - rwl_at)*1e12
    let trip_to_sae_ps = (sae_at - rbl_at)*1e12
    let lead_error_ps = lead_ps - trip_to_sae_ps
    let window_ps = (sae_at - wl_at)*1e12
    let slew = dv_read0 / window_ps
    echo "trip_ps = $&trip_ps"
    echo "sae_ns = $&sae_ns"
    echo "rwl_to_wl_ps = $&lead_ps"
    echo "trip_to_sae_ps = $&trip_to_sae_ps"
    echo "lead_error_ps = $&lead_error_ps"
    echo "window_ps = $&window_ps"
    echo "bl_slew_mv_per_ps = $&slew"
    meas tran qstep integ i(vstep) from=4n to=10n
    let cbl_ff = qstep/0.2*1e15
    echo "cbl_ff = $&cbl_ff"
  end
end
.endc
.end
