* setup and hold of the input registers at the macro pins
.param tedge=12n

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* pins through kit buffers, CLK rising at 2 ns and 12 ns
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vcsb csbs 0 {vdd}
vweb webs 0 {vdd}
xbclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbcsb csbs 0 0 vio vio csb sky130_fd_sc_hd__buf_2
xbweb webs 0 0 vio vio web sky130_fd_sc_hd__buf_2

* one data pin for each search, each edge moved by its own bisection
* 1: rises before the edge (setup), 2: falls before the edge (setup)
* 3: low for the edge, rises after it (hold), 4: high for the edge, falls after it (hold)
vd1 ds1 0 pwl(0 0 9n 0 9.1n {vdd})
vd2 ds2 0 pwl(0 {vdd} 9n {vdd} 9.1n 0)
vd3 ds3 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 15n 0 15.1n {vdd})
vd4 ds4 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xbd1 ds1 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
xbd2 ds2 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
xbd3 ds3 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
xbd4 ds4 0 0 vio vio d4 sky130_fd_sc_hd__buf_2

* control and the 22 registers on CKB, deselected so that only the clock moves
xctl clk en wr 0 ckb preb wen wlen rwlen rblpreb sae strobe vdd 0 control
xregcs csb ckb csq en vdd 0 dff
xregwe web ckb weq wr vdd 0 dff
xdut1 d1 ckb q1 qn1 vdd 0 dff
xdut2 d2 ckb q2 qn2 vdd 0 dff
xdut3 d3 ckb q3 qn3 vdd 0 dff
xdut4 d4 ckb q4 qn4 vdd 0 dff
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
xregd16 0 ckb qd16 qdn16 vdd 0 dff
xregd17 0 ckb qd17 qdn17 vdd 0 dff
xregd18 0 ckb qd18 qdn18 vdd 0 dff
xregd19 0 ckb qd19 qdn19 vdd 0 dff
cckb ckb 0 20f

* the control's lines with their wire estimates, as in the macro
csae sae 0 12f
cpreb preb 0 12f
cwen wen 0 12f
cstrobe strobe 0 12f

.options klu trtol=0.4 bypass=1
.tran 10p 17n 0 200p

* every search bisects its data edge against the second clock edge from a bracket of -3 to +3 ns, so
* one transient serves all four, and the last run takes the times at the pins from each passing end
* the search state lives in the const plot, because every run opens a new plot
.control
set num_threads=1
option noinit
let want = vector(4)
let want[0] = 1
let want[1] = 0
let want[2] = 0
let want[3] = 1
let early = vector(4)
let early[0] = 1
let early[1] = 1
let early[2] = 0
let early[3] = 0
let low = vector(4) * 0 - 3e-9
let high = vector(4) * 0 + 3e-9
let x = vector(4) * 0
let bracket = vector(4) * 0 + 1
let passed = vector(4) * 0
run
let supply = v(vdd)[0]
set vddv = $&supply

* bracket ends first, then eleven middles, then the passing ends
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  set last = $curplot
  setplot const
  if $step = 0
    let x = low
  end
  if $step = 1
    let x = high
  end
  if $step > 1
    let x = (low + high) / 2
  end
  if $step = 13
    * 10 ps beyond the passing end, because a rerun at the end itself can land on the other side
    let x = early * (low - 10e-12) + (1 - early) * (high + 10e-12)
  end
  setplot $last
  foreach k 0 1 2 3
    let edge = 12e-9 + x[$k]
    let edge_end = edge + 100e-12
    set e$k = $&edge
    set f$k = $&edge_end
  end
  alter @vd1[pwl] = [ 0 0 $e0 0 $f0 $vddv ]
  alter @vd2[pwl] = [ 0 $vddv $e1 $vddv $f1 0 ]
  alter @vd3[pwl] = [ 0 $vddv 7e-9 $vddv 7.1e-9 0 $e2 0 $f2 $vddv ]
  alter @vd4[pwl] = [ 0 $vddv $e3 $vddv $f3 0 ]
  run

  let ok = vector(4)
  let ok[0] = (v(q1)[length(v(q1)) - 1] gt $vddv / 2) eq want[0]
  let ok[1] = (v(q2)[length(v(q2)) - 1] gt $vddv / 2) eq want[1]
  let ok[2] = (v(q3)[length(v(q3)) - 1] gt $vddv / 2) eq want[2]
  let ok[3] = (v(q4)[length(v(q4)) - 1] gt $vddv / 2) eq want[3]
  set last = $curplot
  setplot const
  let passed = {$last}.ok
  if $step < 2
    * the low end passes and the high end fails when early, and the other way round otherwise
    let bracket = bracket * (passed eq (early eq ($step eq 0)))
  end
  if $step > 1
    if $step < 13
      let moves_low = passed eq early
      let low = moves_low * x + (1 - moves_low) * low
      let high = moves_low * high + (1 - moves_low) * x
    end
  end
  setplot $last
end

* pin-level times of the passing ends, from the CLK and DIN crossings at half swing
meas tran clk_edge when v(clk)={vdd/2} rise=2
meas tran data_edge1 when v(d1)={vdd/2} cross=last
meas tran data_edge2 when v(d2)={vdd/2} cross=last
meas tran data_edge3 when v(d3)={vdd/2} cross=last
meas tran data_edge4 when v(d4)={vdd/2} cross=last
let good = bracket * passed
let setup_rise = (clk_edge - data_edge1) * 1e12
let setup_fall = (clk_edge - data_edge2) * 1e12
let hold_rise = (data_edge3 - clk_edge) * 1e12
let hold_fall = (data_edge4 - clk_edge) * 1e12
if good[0] = 1
  echo "setup_rise_ps = $&setup_rise"
end
if good[1] = 1
  echo "setup_fall_ps = $&setup_fall"
end
if good[2] = 1
  echo "hold_rise_ps = $&hold_rise"
end
if good[3] = 1
  echo "hold_fall_ps = $&hold_fall"
end
rusage all
.endc
.end
