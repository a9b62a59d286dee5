* sense amplifier input offset by bisection on the bitline differential

.param dv=0
.param cdraw=40f
.param idraw={cdraw * 1e-3 / 1n}

vdd vdd 0 {vdd}

* bitlines of 30 fF beside the latch nodes, precharged and released before the differential is drawn
vprein prein 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpre prein 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xpre bl blb preb vdd precharge
cbl bl 0 30f
cblb blb 0 30f

* dv in mV, drawn from one bitline in 1 ns as a cell would
ibl bl 0 pwl(0 0 0.5n 0 0.51n {idraw * (abs(dv) + dv) / 2} 1.5n {idraw * (abs(dv) + dv) / 2} 1.51n 0)
iblb blb 0 pwl(0 0 0.5n 0 0.51n {idraw * (abs(dv) - dv) / 2} 1.5n {idraw * (abs(dv) - dv) / 2} 1.51n 0)

* SAE from a 100 ps edge through the resistance of its driver, and the tail and read strobe from a kit buffer
vsaein saein 0 pwl(0 0 1.7n 0 1.8n {vdd})
rsae saein sae 2k
vstrobein strobein 0 pwl(0 0 2.2n 0 2.25n {vdd})
xbstrobe strobein 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xsa bl blb sae strobe sa sab vdd 0 sense_amp
xdl sa sab strobe dout vdd 0 dout_latch
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* offset_mv is the value of v(blb) - v(bl) before SAE at which SA resolves either way, so a
* positive offset means BL must be that much below BLB for SA to resolve low. Both ends of the
* range are run first and must resolve fully apart, otherwise nothing is printed and the run fails.
* A step near the threshold can leave the latch in its slow metastable band at the end of the run
* at the slow corners, so the twelve steps go by the sign of SA - SAB, which that band keeps.
.control
set lo = -100
set hi = 100
set bracketed = 1

alterparam dv = $lo
reset
tran 5p 3.5n
let differential = v(blb) - v(bl)
meas tran dv_lo find differential at=1.65n
let decided = v(sa)[length(v(sa)) - 1] - v(sab)[length(v(sab)) - 1]
if decided < 0.8 * v(vdd)[0]
  set bracketed = 0
end
set dvlo = $&dv_lo

alterparam dv = $hi
reset
tran 5p 3.5n
let differential = v(blb) - v(bl)
meas tran dv_hi find differential at=1.65n
let decided = v(sa)[length(v(sa)) - 1] - v(sab)[length(v(sab)) - 1]
if decided > -0.8 * v(vdd)[0]
  set bracketed = 0
end
set dvhi = $&dv_hi

repeat 12
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam dv = $mid
  reset
  tran 5p 3.5n
  let differential = v(blb) - v(bl)
  meas tran dv_mid find differential at=1.65n
  let decided = v(sa)[length(v(sa)) - 1] - v(sab)[length(v(sab)) - 1]
  if decided < 0
    set hi = $mid
    set dvhi = $&dv_mid
  else
    set lo = $mid
    set dvlo = $&dv_mid
  end
end

if $bracketed = 1
  if $dvlo < $dvhi
    let offset = ($dvlo + $dvhi) / 2 * 1000
    echo "offset_mv = $&offset"
  end
end
.endc

.end
