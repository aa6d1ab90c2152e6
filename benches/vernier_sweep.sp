* ==============================================================================
* vernier_sweep.sp               TDC count and overflow over the phase range
* ==============================================================================

.include ../spice/vernier_tdc.spice

.param phase    = 0
.param lead_at  = 5n
.param rings_at = 5n
* The largest phase difference is the 2 LSB reference plus three sigma of
* comparator offset, about 7 LSB, at the calibration lap count. The sweep is
* made at tt and slow, where 1 LSB spans 25.4 and 18.9 counts at that lap
* count (tdc bench, CI run); it takes 32 counts, or 224 counts for 7 LSB, and
* runs to 1.1 times that.

vdd vdd 0 {vdd}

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

.control
set num_threads=1
option method=gear
set step = 50p

* Every run starts from zero on every node (uic), with vrst holding the TDC
* in reset for the first 3 ns, and edges are measured from 4 ns on, past the
* moment at the start when every inverter output is high (design notes,
* 3.29).

* ==============================================================================
* rings alone
* ==============================================================================
* Values pass from run to run as variables, because each run opens a new plot.
alterparam lead_at = 1
reset
save vdd rfast rslow
tran $step 60n uic
let half = 0.5*v(vdd)[0]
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
  echo "vernier_sweep: rings not measured"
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

if delta_pct lt 0.2
  echo "vernier_sweep: no resolution, sweep not measured"
  quit 1
end

* ==============================================================================
* sweep
* ==============================================================================
* A first phase of T2 + (T2 - T1) gives T2 - T1 of the TDC's own rings,
* loaded as in use, over 40 laps, and is not judged. The sweep then runs 14
* phases 18.98 of those T2 - T1 apart, from 246.75 down to zero, so the phase
* falls at many fractions of a count and the largest stays in range with a
* zero count of up to 8, then 259 (T2 - T1) of the rings alone and 16 T2
* beyond the range. Phases set by the rings alone would carry their larger
* T2 - T1 (by 2 to 3 %) and put the largest phase past the wrap. The largest
* phase, the longest run, also gives T2 - T1 of the TDC's own rings averaged
* over 150 laps, which the counts are judged by. The zero phase runs next:
* its count c0, which the calibration removes, is taken from every count
* before it is judged. Each run stops 5 ns after met or ovf.
alterparam rings_at = 1
alterparam lead_at = 5e-9
set previous = 1000
set monotonic = 1
set ovf_in_range = 0
set ovf_beyond = 1
set worst_error = 0
set zero_count = 0
set sweep_delta = $delta
foreach index 16 13 0 12 11 10 9 8 7 6 5 4 3 2 1 14 15
  let delay = $index*18.98*$sweep_delta
  let kind = 1
  if $index eq 16
    let delay = $t2 + $delta
    let kind = 0
  end
  if $index eq 14
    let delay = 259*$delta
    let kind = 2
  end
  if $index eq 15
    let delay = 16*$t2
    let kind = 2
  end
  let limit = 5e-9 + delay + 300*$t1 + 20e-9
  set delay = $&delay
  set kind = $&kind
  set limit = $&limit
  alterparam phase = $delay
  reset
  delete all
  save vdd met ovf c0 c1 c2 c3 c4 c5 c6 c7 xdut.slow xdut.fastb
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
  if $index eq 16
    let a2 = -1
    let a42 = -1
    let b2 = -1
    let b42 = -1
    meas tran a2  when v(xdut.slow)=half rise=2 td=4n
    meas tran a42 when v(xdut.slow)=half rise=42 td=4n
    meas tran b2  when v(xdut.fastb)=half fall=2 td=4n
    meas tran b42 when v(xdut.fastb)=half fall=42 td=4n
    if a2 le 0 or b2 le 0 or a42 le a2 or b42 le b2
      echo "vernier_sweep: own rings not measured"
      quit 1
    end
    let sweep_delta = (a42 - a2)/40 - (b42 - b2)/40
    set sweep_delta = $&sweep_delta
    let sweep_delta_ps = sweep_delta*1e12
    echo "sweep_delta_ps = $&sweep_delta_ps"
    echo "count_16 = $&count"
    continue
  end
  if $index eq 13
    let a2 = -1
    let a12 = -1
    let b2 = -1
    let b12 = -1
    meas tran a2  when v(xdut.slow)=half rise=2 td=4n
    meas tran a12 when v(xdut.slow)=half rise=152 td=4n
    meas tran b2  when v(xdut.fastb)=half fall=2 td=4n
    meas tran b12 when v(xdut.fastb)=half fall=152 td=4n
    if a2 le 0 or b2 le 0 or a12 le a2 or b12 le b2
      echo "vernier_sweep: own rings not measured"
      quit 1
    end
    let own_delta = (a12 - a2)/150 - (b12 - b2)/150
    set own_delta = $&own_delta
    let own_delta_ps = own_delta*1e12
    echo "own_delta_ps = $&own_delta_ps"
  end
  let ideal = $delay/$own_delta
  let phase_ns = $delay*1e9
  echo "phase_ns_$index = $&phase_ns"
  echo "count_$index = $&count"
  echo "ideal_$index = $&ideal"
  echo "ovf_$index = $&over"
  if $kind eq 1
    * the first phase waits for the zero count
    if $index eq 13
      set count13 = $&count
      set ideal13 = $&ideal
      let error = 0
    end
    if $index eq 0
      set zero_count = $&count
      let error = abs($count13 - $ideal13 - count)
    end
    if $index ne 13 and $index ne 0
      let error = abs(count - ideal - $zero_count)
    end
    if caught eq 0
      let error = 999
    end
    if error gt $worst_error
      set worst_error = $&error
    end
    if $index ne 0
      if count ge $previous
        set monotonic = 0
      end
      set previous = $&count
    end
    if $index eq 1
      if count le $zero_count
        set monotonic = 0
      end
    end
    if over eq 1
      set ovf_in_range = 1
    end
  else
    if over eq 0
      set ovf_beyond = 0
    end
  end
end
let monotonic = $monotonic
let ovf_in_range = $ovf_in_range
let ovf_beyond = $ovf_beyond
let count_error = $worst_error
echo "monotonic = $&monotonic"
echo "ovf_in_range = $&ovf_in_range"
echo "ovf_beyond = $&ovf_beyond"
echo "count_error = $&count_error"
.endc
.end
