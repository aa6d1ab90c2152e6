* ==============================================================================
* vernier_sweep.sp               TDC count and overflow over the phase range
* ==============================================================================

.include ../spice/vernier_tdc.spice

* The largest phase difference is the 2 LSB reference plus three sigma of
* comparator offset (2.88 mV) at the calibration lap count, where 1 LSB spans
* at most 32 counts: (2 + 3*2.88/1.758)*32 = 221 counts of about 34 ps.
.param phase = 0
.param lead_at = 5n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------ edges
vrst rsts 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vf   fs   0 pwl(0 0 {lead_at} 0 {lead_at + 0.1n} {vdd})
vs   ss   0 pwl(0 0 {lead_at + phase} 0 {lead_at + phase + 0.1n} {vdd})
rrst rsts rst 200
rf   fs   out_fast 200
rs   ss   out_slow 200

* ------------------------------------------------------------------ TDC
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

.control
set num_threads=1
option method=gear reltol=1e-4

* ------------------------------------------------------------------ sweep
* Twelve steps up to 1.1 times the largest phase difference (7.5 ns), then
* two phases past half the slow lap, where ovf must rise. Each run stops
* 5 ns after the catch, once the ripple count has settled.
set previous = -1
set monotonic = 1
set beyond = 1
set index = 0
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.55 2.2
  let delay = $fraction*7.5e-9
  alterparam phase = $&delay
  reset
  delete all
  save met ovf vdd c0 c1 c2 c3 c4 c5 c6 c7
  stop when v(met) > 0.5
  tran 50p 6u
  let settle = time[length(time)-1] + 5n
  delete all
  stop when time > $&settle
  resume
  let last = length(time) - 1
  let half = 0.5*v(vdd)[0]
  let count = (v(c0)[last] gt half) + 2*(v(c1)[last] gt half) + 4*(v(c2)[last] gt half) + 8*(v(c3)[last] gt half) + 16*(v(c4)[last] gt half) + 32*(v(c5)[last] gt half) + 64*(v(c6)[last] gt half) + 128*(v(c7)[last] gt half)
  let over = v(ovf)[last] gt half
  let phase_ns = delay*1e9
  echo "phase_ns_$index = $&phase_ns"
  echo "count_$index = $&count"
  echo "ovf_$index = $&over"
  if $fraction le 1.1
    if count le $previous
      set monotonic = 0
    end
    if over eq 1
      set monotonic = 0
    end
    set previous = $&count
  else
    if over eq 0
      set beyond = 0
    end
  end
  let index = $index + 1
  set index = $&index
end
echo "monotonic = $monotonic"
echo "ovf_beyond = $beyond"
.endc
.end
