* ==============================================================================
* tdc.sp                         TDC counts for 1 LSB at 64 laps
* ==============================================================================

* A whole count through the comparator at 64 laps simulates for some 40 CPU
* minutes, so the figure is taken in two parts of one transient. The
* comparator gives the skew of its two lap edges for 1 and 2 LSB on the top
* plates, and the two Vernier rings, started together, give T2 - T1. The
* counts for 1 LSB are the added skew over T2 - T1, which is the slope that
* calibration measures (N2 - N1).

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

.param vcmt = 0.6
.param vcm  = 0.45
.param vin  = 1.758m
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
vlaps lapss 0 {vdd}
rlaps1 lapss laps1 1k
rlaps0 lapss laps0 1k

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
xcmp topp topn act laps1 laps0 lead done out_fast out_slow vdd 0 tdc_comparator

* ------------------------------------------------------------------ Vernier rings
vstart starts 0 pwl(0 0 10n 0 10.1n {vdd})
rstart starts start 200
xslow start 0 slow vdd 0 vernier_ring_slow
xfast start 0 fast vdd 0 vernier_ring_fast

* flop inputs as loads
xl1 lead     0 0 ql1 qbl1 vdd 0 count_flop
xl2 done     0 0 ql2 qbl2 vdd 0 count_flop
xl3 out_fast 0 0 ql3 qbl3 vdd 0 count_flop
xl4 out_slow 0 0 ql4 qbl4 vdd 0 count_flop
xl5 slow     0 0 ql5 qbl5 vdd 0 count_flop
xl6 fast     0 0 ql6 qbl6 vdd 0 count_flop

.control
set num_threads=1
option method=gear reltol=1e-4

* ------------------------------------------------------------------ 1 and 2 LSB
foreach size 1 2
  let volts = $size*1.758e-3
  alterparam vin = $&volts
  reset
  delete all
  save vdd out_fast out_slow slow fast
  tran 50p 400n
  let half = 0.5*v(vdd)[0]
  meas tran lead_edge when v(out_fast)=$&half rise=1
  meas tran lag_edge  when v(out_slow)=$&half rise=1
  let skew = lag_edge - lead_edge
  set skew$size = $&skew
  if $size eq 1
    meas tran s2  when v(slow)=$&half rise=2
    meas tran s12 when v(slow)=$&half rise=12
    meas tran f2  when v(fast)=$&half rise=2
    meas tran f12 when v(fast)=$&half rise=12
    let t2 = (s12 - s2)/10
    let t1 = (f12 - f2)/10
    set t2 = $&t2
    set t1 = $&t1
  end
end

* ------------------------------------------------------------------ figures
let delta = $t2 - $t1
let counts_per_lsb = ($skew2 - $skew1)/delta
let skew_lsb_ns = ($skew2 - $skew1)*1e9
let delta_ps = delta*1e12
let t2_ns = $t2*1e9
let range_counts = $t2/(2*delta)
if delta gt 0 and $skew2 gt $skew1
  echo "counts_per_lsb = $&counts_per_lsb"
  echo "skew_lsb_ns = $&skew_lsb_ns"
  echo "delta_ps = $&delta_ps"
  echo "t2_ns = $&t2_ns"
  echo "range_counts = $&range_counts"
else
  echo "tdc: no resolution"
  quit 1
end
.endc
.end
