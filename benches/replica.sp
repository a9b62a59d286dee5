replica timing and differential at every trim code
.include spice/column.spice
.include spice/row_decoder.spice
.include spice/replica_column.spice

.param code=4
.param t0={vdd*(code-2*floor(code/2))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*floor(code/4)}

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* pins through kit buffers, 10 ns cycles: write 0, read, write 1, read, all at word 15
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
ven ens 0 {vdd}
vwr wrs 0 pwl(0 {vdd} 10.9n {vdd} 11n 0 20.9n 0 21n {vdd} 30.9n {vdd} 31n 0)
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
cstrobe strobe 0 30f
xload dout 0 0 vio vio doutb sky130_fd_sc_hd__inv_1
cload dout 0 10f

* quiet column at rest: a 200 mV step on its bitline gives C_BL from the charge drawn
vstep blq 0 pwl(0 {vdd} 5n {vdd} 5.2n {vdd-0.2})
vblbq blbq 0 {vdd}
xcolq blq blbq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 doutq vdd 0 column

.tran 20p 40n 0 20p
.control
set num_threads=1
option noinit
let codes = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 20p 40n 0 20p
  meas tran trip_at when v(trip)={vdd/2} rise=2
  meas tran rbl_at when v(rbl)={vdd/2} fall=2
  meas tran rwl_at when v(rwl)={vdd/2} rise=2
  meas tran wl_at when v(wl15)={vdd/2} rise=2
  meas tran sae_at when v(sae)={vdd/2} rise=1
  meas tran clk_at when v(clk)={vdd/2} rise=2
  meas tran bl0 find v(bl) when v(sae)={vdd/2} rise=1
  meas tran blb0 find v(blb) when v(sae)={vdd/2} rise=1
  meas tran bl1 find v(bl) when v(sae)={vdd/2} rise=2
  meas tran blb1 find v(blb) when v(sae)={vdd/2} rise=2
  meas tran supply find v(vdd) at=1n
  meas tran out0 find v(dout) at=19.9n
  meas tran out1 find v(dout) at=39.9n
  let dv0_mv = (blb0-bl0)*1000
  let dv1_mv = (bl1-blb1)*1000
  echo "dv_code{$c}_mv = $&dv0_mv"
  echo "dv_code{$c}_mv = $&dv1_mv"
  let read0 = out0 lt supply/2
  let read1 = out1 gt supply/2
  echo "reads_right_code{$c} = $&read0 $&read1"
  if $c = 0
    meas tran wl_at_sae find v(wl15) when v(sae)={vdd/2} rise=1
    let far_wl_pct = wl_at_sae/supply*100
    echo "far_wl_at_sae_pct = $&far_wl_pct"
  end
  if $c = 4
    let trip_ps = (rbl_at - rwl_at)*1e12
    let sae_ns = (sae_at - clk_at)*1e9
    let lead_ps = (wl_at - rwl_at)*1e12
    let trip_to_sae_ps = (sae_at - rbl_at)*1e12
    let lead_error_ps = lead_ps - trip_to_sae_ps
    echo "trip_ps = $&trip_ps"
    echo "sae_ns = $&sae_ns"
    echo "rwl_to_wl_ps = $&lead_ps"
    echo "trip_to_sae_ps = $&trip_to_sae_ps"
    echo "lead_error_ps = $&lead_error_ps"
    let slew = dv0_mv / ((sae_at - wl_at)*1e12)
    echo "bl_slew_mv_per_ps = $&slew"
    meas tran qstep integ i(vstep) from=4n to=10n
    let cbl_ff = qstep/0.2*1e15
    echo "cbl_ff = $&cbl_ff"
  end
end
.endc
.end
