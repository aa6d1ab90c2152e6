comparator: polarity and decision time at 0.9 mV on the CDAC arrays
* ==============================================================================
* comparator.sp                  polarity and decision time at 0.9 mV
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

.param vcmt = 0.6
.param vcm  = 0.45
.param step = 0
.param cu   = 2.35f
.param tau  = 0.5n
.param edge = 0.1n
.param vin_mv = 0.9

* ------------------------------------------------------------------ supplies
vdd     vdd      0 {vdd}
vcmtsrc vcmt_src 0 {vcmt}
rcmt    vcmt_src vcmt 50
ccmt    vcmt     0    10p

* ------------------------------------------------------------------ input
* The control section reads the input from this marker, because alterparam
* sets step there.
vinmark vin_mark 0 {vin_mv}

* ------------------------------------------------------------------ controls
vsmpt smpt_src 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
vact  act_src  0 pwl(0 0 12n 0 {12n+edge} {vdd})
rsmpt smpt_src smpt 200
ract  act_src  act  200
rlaps1 laps1 0 1k
rlaps0 laps0 0 1k

* ------------------------------------------------------------------ CDAC sides
* Every bottom plate sits at vcm through its own resistor, sized for the same
* 0.5 ns time constant on every bit, and the input step arrives on all of them
* as a CDAC move does. The step needed for vin on the top plates is measured
* by a first run that stops before act.
vbp botp_src 0 pwl(0 {vcm} 6n {vcm} {6n+2*edge} {vcm + step/2})
vbn botn_src 0 pwl(0 {vcm} 6n {vcm} {6n+2*edge} {vcm - step/2})

rp10 botp_src botp10 {tau/(240*cu)}
rp9  botp_src botp9  {tau/(128*cu)}
rp8  botp_src botp8  {tau/(64*cu)}
rp7  botp_src botp7  {tau/(36*cu)}
rp6  botp_src botp6  {tau/(20*cu)}
rp5  botp_src botp5  {tau/(11*cu)}
rp4  botp_src botp4  {tau/(6*cu)}
rp3  botp_src botp3  {tau/(3*cu)}
rp2  botp_src botp2  {tau/(2*cu)}
rp1  botp_src botp1  {tau/cu}
rp0  botp_src botp0  {tau/cu}

rn10 botn_src botn10 {tau/(240*cu)}
rn9  botn_src botn9  {tau/(128*cu)}
rn8  botn_src botn8  {tau/(64*cu)}
rn7  botn_src botn7  {tau/(36*cu)}
rn6  botn_src botn6  {tau/(20*cu)}
rn5  botn_src botn5  {tau/(11*cu)}
rn4  botn_src botn4  {tau/(6*cu)}
rn3  botn_src botn3  {tau/(3*cu)}
rn2  botn_src botn2  {tau/(2*cu)}
rn1  botn_src botn1  {tau/cu}
rn0  botn_src botn0  {tau/cu}

xarrayp topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac_array
xarrayn topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac_array

* ------------------------------------------------------------------ top plates
xtop topp topn vcmt smpt vdd 0 top_switch

* ------------------------------------------------------------------ comparator
* The comparator takes its supply from a ramp, because the operating point
* of the whole deck at full supply fails at the slow corner (design notes,
* 6.11).
vtd vdd_td 0 pwl(0 0 2n {vdd})
xdut topp topn act laps1 laps0 lead done out_fast out_slow vdd_td 0 tdc_comparator

* flop inputs as loads
xl1 lead     0 0 ql1 qbl1 vdd 0 count_flop
xl2 done     0 0 ql2 qbl2 vdd 0 count_flop
xl3 out_fast 0 0 ql3 qbl3 vdd 0 count_flop
xl4 out_slow 0 0 ql4 qbl4 vdd 0 count_flop

.control
set num_threads=1
option method=gear reltol=1e-4

* ------------------------------------------------------------------ CDAC transfer
* A 1 mV differential step on the bottom plates, read on the top plates just
* before act, gives the share that the comparator and switch loads leave.
alterparam step = 1e-3
reset
save topp topn vin_mark
tran 20p 11.9n
meas tran vp0 find v(topp) at=5.9n
meas tran vn0 find v(topn) at=5.9n
meas tran vp1 find v(topp) at=11.9n
meas tran vn1 find v(topn) at=11.9n
let transfer = ((vp1 - vn1) - (vp0 - vn0))/1e-3
if transfer le 0.5 or transfer gt 1
  echo "comparator: CDAC transfer out of range"
  quit 1
end
set transfer = $&transfer
meas tran vin_level find v(vin_mark) at=1n
set vin = $&vin_level

* ------------------------------------------------------------------ both polarities
foreach polarity 1 -1
  let volts = $polarity*$vin*1e-3/$transfer
  alterparam step = $&volts
  reset
  delete all
  save act done lead topp topn vdd vin_mark
  * act rises at 12 ns, so 100 ns holds a decision well past the 80 ns limit
  tran 20p 100n
  let half  = 0.5*v(vdd)[0]
  let tact  = -1
  let tdone = -1
  meas tran tact  when v(act)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1 td=$&tact
  meas tran level find v(lead) at=99n
  meas tran vp    find v(topp) at=11.9n
  meas tran vn    find v(topn) at=11.9n
  let delay = -1
  if tact gt 0 and tdone gt tact
    let delay = (tdone - tact)*1e9
  end
  let right = (level gt half) eq ($polarity gt 0)
  let vid   = (vp - vn)*1e3
  if $polarity gt 0
    set delay_pos = $&delay
    set right_pos = $&right
    set vid_pos   = $&vid
  else
    set delay_neg = $&delay
    set right_neg = $&right
    set vid_neg   = $&vid
  end
end

* ------------------------------------------------------------------ figures
let polarity_ok = $right_pos * $right_neg
let decision_ns = max($delay_pos, $delay_neg)
if $delay_pos gt 0 and $delay_neg gt 0
  echo "polarity_ok = $&polarity_ok"
  echo "decision_ns = $&decision_ns"
  echo "vid_pos_mv = $vid_pos"
  echo "vid_neg_mv = $vid_neg"
  echo "cdac_transfer = $transfer"
else
  echo "comparator: no decision"
  quit 1
end
.endc
.end
