offset: comparator input offset by bisection on the CDAC arrays
* ==============================================================================
* offset.sp                      comparator input offset by bisection
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

.param vcmt = 0.6
.param vcm  = 0.45
.param step = 0
.param cu   = 2.35f
.param tau  = 0.5n
.param edge = 0.1n

* ------------------------------------------------------------------ supplies
vdd     vdd      0 {vdd}
vcmtsrc vcmt_src 0 {vcmt}
rcmt    vcmt_src vcmt 50
ccmt    vcmt     0    10p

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
* as a CDAC move does.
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
xdut topp topn act laps1 laps0 lead done out_fast out_slow vdd 0 tdc_comparator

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
* before act, gives the share that the comparator and switch loads leave. The
* differential left by top_switch when it opens is read before the step.
alterparam step = 1e-3
reset
save topp topn
tran 20p 11.9n
meas tran vp0 find v(topp) at=5.9n
meas tran vn0 find v(topn) at=5.9n
meas tran vp1 find v(topp) at=11.9n
meas tran vn1 find v(topn) at=11.9n
let transfer = ((vp1 - vn1) - (vp0 - vn0))/1e-3
let release  = (vp0 - vn0)*1e3
if transfer le 0.5 or transfer gt 1
  echo "offset: CDAC transfer out of range"
  quit 1
end
set transfer = $&transfer
set release  = $&release

* ------------------------------------------------------------------ first guess
* Inputs of 0 and 1 mV on the top plates give the skew of the two lap edges,
* and the zero of the skew is the first guess. The bracket starts 0.05 mV
* either side of it.
foreach input 0 1
  let volts = $input*1e-3/$transfer
  alterparam step = $&volts
  reset
  delete all
  save lead out_slow vdd xdut.end1 xdut.end2
  stop when v(out_slow) > 0.5
  tran 20p 82n
  let half = 0.5*v(vdd)[0]
  let end1 = -1
  let end2 = -1
  meas tran end1 when v(xdut.end1)=$&half rise=1
  meas tran end2 when v(xdut.end2)=$&half rise=1
  if end1 le 0 or end2 le 0
    echo "offset: a line did not finish"
    quit 1
  end
  let skew = (end2 - end1)*1e12
  set skew$input = $&skew
end
let slope = $skew1 - $skew0
if slope le 0
  echo "offset: lap skew does not follow the input"
  quit 1
end
let low  = -$skew0/slope - 0.05
let high = -$skew0/slope + 0.05
set low  = $&low
set high = $&high

* ------------------------------------------------------------------ bracket
* Each run reads the decision at one input, low end first. An end that reads
* the wrong side becomes the other end, and moves out by a distance that
* doubles each time, because the first guess can miss by more than 1 mV.
* The bracket is then halved until it is 0.1 mV wide.
set low_ok = 0
set high_ok = 0
set target = 0
set distance = 0.2
set runs = 0
while 1
  if $target eq 0
    let probe = $low
  end
  if $target eq 1
    let probe = $high
  end
  if $target eq 2
    let probe = ($low + $high)/2
  end
  set probe = $&probe
  let volts = $probe*1e-3/$transfer
  alterparam step = $&volts
  reset
  delete all
  save lead out_slow vdd
  stop when v(out_slow) > 0.5
  tran 20p 82n
  let level = v(lead)[length(time)-1] gt 0.5*v(vdd)[0]
  let runs = $runs + 1
  set runs = $&runs
  if runs gt 12
    echo "offset: no bracket"
    quit 1
  end

  if $target eq 0
    if level eq 0
      set low_ok = 1
    else
      set high = $low
      set high_ok = 1
      let low = $low - $distance
      set low = $&low
      let distance = 2*$distance
      set distance = $&distance
    end
  end
  if $target eq 1
    if level eq 1
      set high_ok = 1
    else
      set low = $high
      set low_ok = 1
      let high = $high + $distance
      set high = $&high
      let distance = 2*$distance
      set distance = $&distance
    end
  end
  if $target eq 2
    if level eq 1
      set high = $probe
    else
      set low = $probe
    end
  end

  let width = $high - $low
  if $low_ok eq 0
    set target = 0
  else
    if $high_ok eq 0
      set target = 1
    else
      if width gt 0.1001
        set target = 2
      else
        break
      end
    end
  end
end

* ------------------------------------------------------------------ figures
* The offset is the top-plate differential at which the decision changes,
* the step applied plus what top_switch leaves when it opens.
let offset_mv = ($low + $high)/2 + $release
echo "offset_mv = $&offset_mv"
echo "release_mv = $release"
echo "cdac_transfer = $transfer"
echo "decision_runs = $runs"
.endc
.end
