* ==============================================================================
* tdc.sp                         Vernier TDC at its alias-risk phases
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice
.include ../spice/vernier_tdc.spice

* tdc_part picks the phases of one run (see the phases section); the sign-off
* runs the five parts side by side.
.param tdc_part = 1
.param phase    = 0
.param lead_at  = 5n
.param rings_at = 5n
.param cmp_on   = 0
.param vcmt     = 0.6
.param vcm      = 0.45
.param vin      = 1.758m
* The CDAC and the limiter gates share the step, so the bottom step is scaled
* up by (1.2 pF + gate and switch load) / 1.2 pF to leave vin on the top plates.
.param gain     = 1.133

vdd vdd 0 {vdd}
vpart part_mark 0 {tdc_part}

* ==============================================================================
* Vernier TDC
* ==============================================================================

* ------------------------------------------------------------------ edges
* Each edge comes through 200 Ohm and a two-inverter buffer, the same for both.
vrst rsts 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vld  lds  0 pwl(0 0 {lead_at} 0 {lead_at + 0.1n} {vdd})
vlg  lgs  0 pwl(0 0 {lead_at + phase} 0 {lead_at + phase + 0.1n} {vdd})
rrst rsts rst 200
rld  lds  ldin 200
rlg  lgs  lgin 200

xld1 ldb      ldin 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xld2 ldb      ldin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xld3 out_fast ldb  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xld4 out_fast ldb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlg1 lgb      lgin 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlg2 lgb      lgin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlg3 out_slow lgb  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlg4 out_slow lgb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wire estimates, buffer nodes
cwl1 ldb      0 1f
cwl2 lgb      0 1f
cwl3 out_fast 0 2f
cwl4 out_slow 0 2f

xdut out_fast out_slow rst c7 c6 c5 c4 c3 c2 c1 c0 met ovf vdd 0 vernier_tdc

* flop inputs as loads
xl0 c0  0 0 l0q l0b vdd 0 count_flop
xl1 c1  0 0 l1q l1b vdd 0 count_flop
xl2 c2  0 0 l2q l2b vdd 0 count_flop
xl3 c3  0 0 l3q l3b vdd 0 count_flop
xl4 c4  0 0 l4q l4b vdd 0 count_flop
xl5 c5  0 0 l5q l5b vdd 0 count_flop
xl6 c6  0 0 l6q l6b vdd 0 count_flop
xl7 c7  0 0 l7q l7b vdd 0 count_flop
xlm met 0 0 lmq lmb vdd 0 count_flop
xlo ovf 0 0 loq lob vdd 0 count_flop

* ------------------------------------------------------------------ rings alone
* A second ring pair, started together, gives T2 and T1 in the first run and
* is held in reset afterwards.
vrs rss 0 pwl(0 0 {rings_at} 0 {rings_at + 0.1n} {vdd})
rrs rss rsin 200
xrs1 rsb   rsin 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrs2 rsb   rsin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrs3 rstart rsb 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrs4 rstart rsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwr1 rsb    0 1f
cwr2 rstart 0 2f
xralone rstart 0 rslow rstart vdd rfast vdd 0 vernier_rings
xlrs rslow 0 0 lrsq lrsb vdd 0 count_flop
xlrf rfast 0 0 lrfq lrfb vdd 0 count_flop

* ==============================================================================
* comparator, for the counts a LSB
* ==============================================================================

vcmt cmts 0 {vcmt}
rcmt cmts cmt 1k

vhold  holdp 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vholdn holdn 0 pwl(0 0 5n 0 5.1n {vdd})
vact   acts  0 pwl(0 0 10n 0 10.1n {vdd*cmp_on})
rhold holdp hold 200
rholdn holdn holdb 200
ract  acts act 200
vlaps lapss 0 {vdd}
rlaps1 lapss laps1 1k
rlaps0 lapss laps0 1k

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

xcmp topp topn act laps1 laps0 lead done cf cs vdd 0 tdc_comparator
xlc1 lead 0 0 lc1q lc1b vdd 0 count_flop
xlc2 done 0 0 lc2q lc2b vdd 0 count_flop
xlc3 cf   0 0 lc3q lc3b vdd 0 count_flop
xlc4 cs   0 0 lc4q lc4b vdd 0 count_flop

.control
set num_threads=1
option method=gear
set step = 50p

* The rings alone and the phases start from zero on every node (uic) rather
* than from an operating point: the counters' latches give Newton no single
* solution, and the operating point took about 33 s of source stepping at
* slow. vrst holds every counter and ring in reset for the first 3 ns, before
* any edge, and ring and flag edges are measured from 4 ns on, past the
* moment at the start when every inverter output is high. The comparator runs
* keep the operating point, which puts the top plates at vcmt before hold
* falls.

* ==============================================================================
* rings alone
* ==============================================================================
* Values pass from run to run as variables, because each run opens a new plot.
alterparam lead_at = 1
reset
save vdd rfast rslow part_mark
tran $step 60n uic
let half = 0.5*v(vdd)[0]
let part = v(part_mark)[0]
set part = $&part
echo "tdc_part = $part"
meas tran s2  when v(rslow)=half rise=2 td=4n
meas tran s12 when v(rslow)=half rise=12 td=4n
meas tran f2  when v(rfast)=half rise=2 td=4n
meas tran f12 when v(rfast)=half rise=12 td=4n
meas tran ff2 when v(rfast)=half fall=2 td=4n
let t2 = (s12 - s2)/10
let t1 = (f12 - f2)/10
let delta = t2 - t1
let high = ff2 - f2
if s12 le s2 or f12 le f2 or high le 0
  echo "tdc: rings not measured"
  quit 1
end
set t2 = $&t2
set t1 = $&t1
set delta = $&delta
set high = $&high
let t2_ns = t2*1e9
let t1_ns = t1*1e9
let delta_ps = delta*1e12
let delta_pct = 100*delta/t2
let high_ns = high*1e9
echo "t2_ns = $&t2_ns"
echo "t1_ns = $&t1_ns"
echo "delta_ps = $&delta_ps"
echo "delta_pct = $&delta_pct"
echo "fast_high_ns = $&high_ns"

* Below 1 % of T2, the floor of tdc_step, the long phases lie past the
* counter's range and would only run into the wrap for up to an hour, so they
* are left out and their figures are not measured.
if delta_pct lt 1
  echo "tdc: no resolution, phases not measured"
  quit 0
end

* ==============================================================================
* phases
* ==============================================================================
* Each phase is t2mult T2 + (dplus - 1)(T2 - T1), because compose reads a
* negative entry as a subtraction, with T2 and T1 of the rings alone. Kind 1
* is in range (met, no ovf, count less the zero count c0 within 2 of
* phase/(T2 - T1)), kind 2 beyond range (ovf). 3.4 T2 (kind 3) is judged in
* range while phase/(T2 - T1) + c0 is under 255.5 and beyond it otherwise: at
* the slow corner it lies a few counts past 255. 3.2 T2 is the long phase that
* stays in range at every corner. The phase at -0.25 (T2 - T1) is a near-tie
* whose lagging edge arrives first.
*
* The phases are split over five runs, tdc_part 1 to 5, so that no run holds
* more than one long phase:
*   1  zero, T2 + d (own rings), d, 0.5 T2 - d, 0.5 T2 + d, T2 - d,
*      -0.25 d and 16 T2 (settling)
*   2  zero and 3.4 T2 (own rings)
*   3  zero and 3.2 T2 (own rings)
*   4  259 d, beyond the range
*   5  zero and 0.5 T2 + d (own rings), then the counts a LSB
* with d = T2 - T1. Every run that judges a count runs the zero phase first,
* for its c0, and measures the TDC's own rings, loaded as in use, in a phase
* where both run well over own_laps + 2 laps, ahead of the phases it judges:
* the counts are judged against T2 - T1 of the same run. A run prints only
* the figures of phases that it holds at every corner: ovf_beyond comes from
* runs 1 and 4. 3.4 T2 in run 2 is in range at tt and fast and past it at
* slow, so it is judged through count_error either way: as a count in range,
* or, past the range, as a count error of 999 unless ovf rose.
* Each phase stops 5 ns after met or ovf, once the ripple count has settled.
set phases = ( 0 6 2 3 4 5 9 8 )
set own_at = 6
set own_laps = 40
if $part eq 2
  set phases = ( 0 1 )
  set own_at = 1
  set own_laps = 150
end
if $part eq 3
  set phases = ( 0 10 )
  set own_at = 10
  set own_laps = 150
end
if $part eq 4
  set phases = ( 7 )
  set own_at = -1
end
if $part eq 5
  set phases = ( 0 4 )
  set own_at = 4
  set own_laps = 20
end
if $part lt 1 or $part gt 5
  echo "tdc: tdc_part must be 1 to 5"
  quit 1
end

alterparam rings_at = 1
alterparam lead_at = 5e-9
set worst_error = 0
set worst_stop = 1
set ovf_in_range = 0
set ovf_beyond = 1
set zero_count = -1
set settle_ns = 1000
foreach index $phases
  compose t2mult values 0 3.4 0 0.5 0.5 1 1 0 16 0 3.2
  compose dplus  values 1 1 2 0 2 0 2 260 1 0.75 1
  compose kinds  values 1 3 1 1 1 1 1 2 2 1 1
  let delay = t2mult[$index]*$t2 + (dplus[$index] - 1)*$delta
  let kind = kinds[$index]
  let limit = 5e-9 + delay + 300*$t1 + 20e-9
  set delay = $&delay
  set kind = $&kind
  set limit = $&limit
  alterparam phase = $delay
  reset
  delete all
  save vdd met ovf c0 c1 c2 c3 c4 c5 c6 c7 xdut.fastb xdut.slow xdut.eq xdut.xrings.fast_n4 xdut.fen
  * From zero every inverter output starts high for a moment, so the stops
  * wait for the end of reset.
  stop when v(met) > 0.5 when time > 4n
  stop when v(ovf) > 0.5 when time > 4n
  tran $step $limit uic
  let settle = time[length(time)-1] + 5n
  delete all
  stop when time > $&settle
  resume

  let half = 0.5*v(vdd)[0]
  let last = length(time) - 1
  let count = (v(c0)[last] gt half) + 2*(v(c1)[last] gt half) + 4*(v(c2)[last] gt half) + 8*(v(c3)[last] gt half) + 16*(v(c4)[last] gt half) + 32*(v(c5)[last] gt half) + 64*(v(c6)[last] gt half) + 128*(v(c7)[last] gt half)
  let caught = v(met)[last] gt half
  let over = v(ovf)[last] gt half
  let phase_ns = $delay*1e9
  echo "phase_ns_$index = $&phase_ns"
  echo "count_$index = $&count"
  echo "met_$index = $&caught"
  echo "ovf_$index = $&over"

  * The TDC's own rings, loaded as in use, give the T2 and T1 that the counts
  * are judged by, each averaged over own_laps laps from the second: 20 to
  * 150, as many as the phase runs, so that the average spans most of the
  * laps that a long count is made of.
  if $index eq $own_at
    let a2 = -1
    let a12 = -1
    let b2 = -1
    let b12 = -1
    let own_end = 2 + $own_laps
    meas tran a2  when v(xdut.slow)=half rise=2 td=4n
    meas tran a12 when v(xdut.slow)=half rise=$&own_end td=4n
    meas tran b2  when v(xdut.fastb)=half fall=2 td=4n
    meas tran b12 when v(xdut.fastb)=half fall=$&own_end td=4n
    let own_t2 = (a12 - a2)/$own_laps
    let own_t1 = (b12 - b2)/$own_laps
    if a2 le 0 or b2 le 0 or a12 le a2 or b12 le b2
      echo "tdc: own rings not measured"
      quit 1
    end
    let own_delta = own_t2 - own_t1
    set own_t2 = $&own_t2
    set own_t1 = $&own_t1
    set own_delta = $&own_delta
  end

  if $index eq 0
    set zero_count = $&count
  end
  if $kind eq 3
    let ideal = $delay/$own_delta + $zero_count
    let inside = ideal lt 255.5
    echo "long_in_range = $&inside"
    set kind = 2
    if inside eq 1
      set kind = 1
    end
    * Past the range, a count read without ovf is an aliased count.
    if inside eq 0 and over eq 0
      set worst_error = 999
    end
  end
  if $kind eq 1 and $index gt 0
    let ideal = $delay/$own_delta + $zero_count
    let error = abs(count - ideal)
    echo "ideal_$index = $&ideal"
    if error gt $worst_error
      set worst_error = $&error
    end
  end
  if $kind eq 1
    if over eq 1
      set ovf_in_range = 1
    end
    if caught eq 0
      set worst_error = 999
    end

    * stop: the enable of the fast ring falls before the stage edge that
    * would start its next lap
    let tmet = -1
    let tcmp = -1
    let tn4 = -1
    let ten = -1
    if caught eq 1
      meas tran tmet when v(met)=half rise=1 td=4n
      let from = tmet - 0.6*$t1
      meas tran tcmp when v(xdut.fastb)=half rise=1 td=$&from
      meas tran tn4  when v(xdut.xrings.fast_n4)=half rise=1 td=$&tcmp
      meas tran ten  when v(xdut.fen)=half fall=1 td=$&tcmp
    end
    let stop_margin = tn4 - ten
    if tmet le 0 or tcmp ge tmet or ten le tcmp or tn4 le tcmp
      let stop_margin = -1
    end
    if stop_margin lt $worst_stop
      set worst_stop = $&stop_margin
    end
  else
    if over eq 0
      set ovf_beyond = 0
    end
  end

  * settling: at 16 T2 the slow count wraps from 15 to 0 before the fast
  * ring's first counted edge, the longest ripple, which eq follows. eqs
  * samples eq at the next fast edge, T1 - (T2 - T1) or more after a slow edge.
  if $index eq 8
    let ts17 = -1
    let teq = -1
    meas tran ts17 when v(xdut.slow)=half rise=17 td=4n
    meas tran teq when v(xdut.eq)=half rise=1 td=$&ts17
    let settle_ns = (teq - ts17)*1e9
    if ts17 le 0 or teq le ts17
      let settle_ns = 1000
    end
    set settle_ns = $&settle_ns
  end
end

* ------------------------------------------------------------------ figures of the part
let count_error = $worst_error
let ovf_in_range = $ovf_in_range
let ovf_beyond = $ovf_beyond
let stop_margin_ns = $worst_stop*1e9
if $part ne 4
  let own_t2_ns = $own_t2*1e9
  let own_delta_ps = $own_delta*1e12
  let zero_count = $zero_count
  echo "own_t2_ns = $&own_t2_ns"
  echo "own_delta_ps = $&own_delta_ps"
  echo "zero_count = $&zero_count"
  echo "count_error = $&count_error"
  echo "ovf_in_range = $&ovf_in_range"
  echo "stop_margin_ns = $&stop_margin_ns"
end
if $part eq 1 or $part eq 4
  echo "ovf_beyond = $&ovf_beyond"
end
if $part eq 1
  let slow_settle_ns = $settle_ns
  let settle_margin_ns = ($own_t1 - $own_delta)*1e9 - slow_settle_ns
  echo "slow_settle_ns = $&slow_settle_ns"
  echo "settle_margin_ns = $&settle_margin_ns"
end
if $part ne 5
  quit 0
end

* ==============================================================================
* counts a LSB at each lap setting
* ==============================================================================
* One comparison for each input. The lap counters' outputs give the skew at
* 8, 16, 32 and 64 laps, the same edges that each lap setting passes to the
* arbiter. A run stops 2 ns after both lines reach 32 laps, and goes on to 64
* only while the 1 LSB pair at 32 laps reads under 40, because the 64-lap
* edges are used only when the controller would select 64 laps.
alterparam phase = 1
alterparam lead_at = 1
alterparam cmp_on = 1
set need64 = 0
foreach size 1 2
  let volts = $size*1.758e-3
  alterparam vin = $&volts
  reset
  delete all
  save vdd xcmp.xlaps1.q3 xcmp.xlaps1.q4 xcmp.xlaps1.q5 xcmp.xlaps1.q6 xcmp.xlaps2.q3 xcmp.xlaps2.q4 xcmp.xlaps2.q5 xcmp.xlaps2.q6
  stop when v(xcmp.xlaps1.q5) > 0.9 when v(xcmp.xlaps2.q5) > 0.9
  * 64 laps of the extracted lines take about 480 ns at slow
  tran $step 560n
  let past32 = time[length(time)-1] + 2n
  delete all
  stop when time > $&past32
  resume
  let half = 0.5*v(vdd)[0]
  set bits = ( 3 4 5 )
  if $size eq 1
    let a5 = -1
    let b5 = -1
    meas tran a5 when v(xcmp.xlaps1.q5)=half rise=1
    meas tran b5 when v(xcmp.xlaps2.q5)=half rise=1
    let pair32 = 2*(abs(b5 - a5)/$own_delta + $zero_count)
    if a5 gt 0 and b5 gt 0 and pair32 lt 40
      set need64 = 1
    end
  end
  if $need64 eq 1
    delete all
    resume
    set bits = ( 3 4 5 6 )
  end
  foreach bit $bits
    let a$bit = -1
    let b$bit = -1
    meas tran a$bit when v(xcmp.xlaps1.q$bit)=half rise=1
    meas tran b$bit when v(xcmp.xlaps2.q$bit)=half rise=1
    if a$bit le 0 or b$bit le 0
      echo "tdc: comparator not measured"
      quit 1
    end
    let skew = abs(b$bit - a$bit)
    set k$size$bit = $&skew
  end
end

* The controller starts at 16 laps and doubles while the 1 LSB pair (both
* polarities, zero count included) reads under 40.
let pair16 = 2*($k14/$own_delta + $zero_count)
let pair32 = 2*($k15/$own_delta + $zero_count)
let counts_8 = ($k23 - $k13)/$own_delta
let counts_16 = ($k24 - $k14)/$own_delta
let counts_32 = ($k25 - $k15)/$own_delta
let laps_selected = 32
let counts_per_lsb = counts_32
if $need64 eq 1
  let laps_selected = 64
  let counts_per_lsb = ($k26 - $k16)/$own_delta
end
if pair16 ge 40
  let laps_selected = 16
  let counts_per_lsb = counts_16
end
echo "counts_8 = $&counts_8"
echo "counts_16 = $&counts_16"
echo "counts_32 = $&counts_32"
if $need64 eq 1
  let counts_64 = ($k26 - $k16)/$own_delta
  echo "counts_64 = $&counts_64"
end
* 2 LSB reference plus three sigma of offset (9.90 mV, ten seeds at tt on
* the extracted pair)
let max_phase_counts = (2 + 3*3.30/1.758)*counts_per_lsb + $zero_count
echo "laps_selected = $&laps_selected"
echo "counts_per_lsb = $&counts_per_lsb"
echo "max_phase_counts = $&max_phase_counts"
.endc
.end
