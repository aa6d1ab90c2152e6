* ==============================================================================
* comparator.sp                  polarity and decision time at 0.9 mV
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

.param vcmt = 0.6
.param vcm  = 0.45
.param vin  = 0.9m
.param sign = 1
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
vbp botps 0 pwl(0 {vcm} 6n {vcm} 6.2n {vcm + sign*gain*vin/2})
vbn botns 0 pwl(0 {vcm} 6n {vcm} 6.2n {vcm - sign*gain*vin/2})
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
save act done lead topp topn vdd

* ------------------------------------------------------------------ both polarities
foreach polarity 1 -1
  alterparam sign = $polarity
  reset
  tran 20p 75n
  let half  = 0.5*v(vdd)[0]
  let delay = -1
  meas tran tact  when v(act)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  meas tran level find v(lead) at=74n
  meas tran vp    find v(topp) at=9.9n
  meas tran vn    find v(topn) at=9.9n
  let delay = (tdone - tact)*1e9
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
else
  echo "comparator: no decision"
  quit 1
end
.endc
.end
