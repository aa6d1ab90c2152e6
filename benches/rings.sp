* ==============================================================================
* rings.sp                       bare Vernier ring pair, periods and difference
* ==============================================================================

vdd vdd 0 {vdd}

* ------------------------------------------------------------------ start edge
* One buffer drives both start inputs, so both rings see the same edge.
vstart starts 0 pwl(0 0 5n 0 5.1n {vdd})
rstart starts startin 200
xbn1 startb startin 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp1 startb startin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn2 start  startb  0   0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp2 start  startb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire estimates, buffer nodes
cws1 startb 0 1f
cws2 start  0 2f

* ------------------------------------------------------------------ rings
xrings start 0 slow start vdd fast vdd 0 vernier_rings

* ------------------------------------------------------------------ loads
* Counter and catch inputs. The ring pair's own configuration lists no flops,
* so their netlists come in here; where the flops are cells, signoff drops
* these copies and simulates its own.
.include ../build/netlist/count_flop.spice
.include ../build/netlist/catch_flop.spice
xls slow 0 0 lsq lsb vdd 0 count_flop
xlf fast 0 0 lfq lfb vdd 0 count_flop
xlc slow fast 0 lcq vdd 0 catch_flop

.control
set num_threads=1
save vdd slow fast
tran 10p 80n

* ------------------------------------------------------------------ periods
* Ten laps from the second rising edge, after the start transient.
let half = 0.5*v(vdd)[0]
meas tran s2  when v(slow)=half rise=2
meas tran s12 when v(slow)=half rise=12
meas tran f2  when v(fast)=half rise=2
meas tran f12 when v(fast)=half rise=12
let t2 = (s12 - s2)/10
let t1 = (f12 - f2)/10
if t2 gt 1e-9 and t1 gt 1e-9 and s12 gt s2 and f12 gt f2
  let t2_ns = t2*1e9
  let t1_ns = t1*1e9
  let delta_ps = (t2 - t1)*1e12
  let ratio_pct = 100*(t2 - t1)/t2
  echo "t2_ns = $&t2_ns"
  echo "t1_ns = $&t1_ns"
  echo "delta_ps = $&delta_ps"
  echo "ratio_pct = $&ratio_pct"
else
  echo "rings: not measured"
  quit 1
end
.endc
.end
