* ==============================================================================
* offset.sp                      comparator input offset by bisection
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

.param vcmt = 0.6
.param vcm  = 0.45
.param vin  = 0
* The CDAC and the limiter gates share the step, so the bottom step is scaled
* up by (1.2 pF + gate and switch load) / 1.2 pF to leave vin on the top plates.
.param gain = 1.133

* ------------------------------------------------------------------ supplies
vdd  vdd  0 {vdd}
vcmt cmts 0 {vcmt}
rcmt cmts cmt 1k

* ------------------------------------------------------------------ controls
vhold  holdp 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vholdn holdn 0 pwl(0 0 5n 0 5.1n {vdd})
vact   acts  0 pwl(0 0 10n 0 10.1n {vdd})
rhold holdp hold 200
rholdn holdn holdb 200
ract  acts act 200
rlaps1 laps1 0 1k
rlaps0 laps0 0 1k

* ------------------------------------------------------------------ CDAC sides
vbp botps 0 pwl(0 {vcm} 6n {vcm} 6.2n {vcm + gain*vin/2})
vbn botns 0 pwl(0 {vcm} 6n {vcm} 6.2n {vcm - gain*vin/2})
rbp botps botp 100
rbn botns botn 100
cdacp topp botp 1.2p
cdacn topn botn 1.2p
* wire estimates, top plates
cwp topp 0 20f
cwn topn 0 20f

* top-plate hold switches
xnp topp hold  cmt 0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpp topp holdb cmt vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnn topn hold  cmt 0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpn topn holdb cmt vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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

* ------------------------------------------------------------------ first guess
* Inputs of 0 and 1 mV give the skew of the two lap edges, and the zero of
* the skew is the first guess. The bracket starts 0.05 mV either side of it and
* one bisection step halves it.
foreach input 0 1
  let volts = $input*1e-3
  alterparam vin = $&volts
  reset
  delete all
  save lead out_slow vdd xdut.end1 xdut.end2
  stop when v(out_slow) > 0.5
  tran 20p 80n
  let half = 0.5*v(vdd)[0]
  meas tran end1 when v(xdut.end1)=$&half rise=1
  meas tran end2 when v(xdut.end2)=$&half rise=1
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
set bracketed = 0
set widen = 0
while $bracketed eq 0
  foreach edge 0 1
    if $edge eq 0
      let volts = $low*1e-3
    else
      let volts = $high*1e-3
    end
    alterparam vin = $&volts
    reset
    delete all
    save lead out_slow vdd
    stop when v(out_slow) > 0.5
    tran 20p 80n
    let level = v(lead)[length(time)-1] gt 0.5*v(vdd)[0]
    set level$edge = $&level
  end
  let below = 1 - $level0
  let above = $level1
  if below eq 1 and above eq 1
    set bracketed = 1
  else
    let widen = $widen + 1
    set widen = $&widen
    if widen gt 4
      echo "offset: no bracket"
      quit 1
    end
    let low  = $low - 0.2*widen
    let high = $high + 0.2*widen
    set low  = $&low
    set high = $&high
  end
end

* ------------------------------------------------------------------ bisection
let middle = ($low + $high)/2
set middle = $&middle
let volts = middle*1e-3
alterparam vin = $&volts
reset
delete all
save lead out_slow vdd
stop when v(out_slow) > 0.5
tran 20p 80n
let level = v(lead)[length(time)-1] gt 0.5*v(vdd)[0]
if level eq 1
  set high = $middle
else
  set low = $middle
end

let offset_mv = ($low + $high)/2
echo "offset_mv = $&offset_mv"
.endc
.end
