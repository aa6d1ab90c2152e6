* ==============================================================================
* noise.sp                       comparator input-referred noise estimate
* ==============================================================================

* Method. ngspice has no periodic noise analysis, so this is an estimate.
* A transient of one starved_line gives the comparison window T (act to the
* eighth lap) and the mean voltage of its common source node. A second line
* is held with act low, where the ring draws no current, and its common
* source node is forced to that mean through a sensing source, so the sensed
* current is the limiter's own. Its noise, referred to the top plate through
* the limiter gm, is weighted by sinc(pi f T)^2 (an integrator of length T)
* and integrated from 10 kHz, below which drift is taken out by calibration.
* The two lines add, so the result is twice the integral, as rms. Switching
* noise of the ring stages is left out.

.param vcmt = 0.6

vdd  vdd  0 {vdd}
vtop top  0 dc {vcmt} ac 1
vidle idle 0 0
vact acts 0 pwl(0 0 1n 0 1.1n {vdd})
ract acts act 200

xheld  top idle held  vdd 0 starved_line
xtimed top act  timed vdd 0 starved_line
cheld  held  0 5f
ctimed timed 0 5f

* tail of the held line, forced and sensed
vforce force 0 0.5
vsense xheld.tail force 0
hsense sense 0 vsense 1e5

.control
set num_threads=1
option method=gear reltol=1e-4
* the default sparse solver, because KLU breaks .noise
option sparse

* ------------------------------------------------------------------ window
save timed act vdd xtimed.tail
tran 10p 60n
let half = 0.5*v(vdd)[0]
meas tran tact when v(act)=$&half rise=1
meas tran tend when v(timed)=$&half rise=8
let window = tend - tact
if window le 0
  echo "noise: no window"
  quit 1
end
meas tran vtail avg v(xtimed.tail) from=$&tact to=$&tend
set window = $&window
set tail = $&vtail
alter vforce dc = $&vtail

* ------------------------------------------------------------------ density
delete all
noise v(sense) vtop dec 40 10k 100g
setplot noise1
let f    = frequency
let sv   = inoise_spectrum^2
let x    = pi*f*$window
let w    = (sin(x)/x)^2
let g    = sv*w
let n    = length(f)
let df   = f[1,n-1] - f[0,n-2]
let area = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
let input_mv = sqrt(2*area)*1e3
let window_ns = $window*1e9
if input_mv gt 0
  echo "input_mv = $&input_mv"
  echo "window_ns = $&window_ns"
  echo "tail_v = $tail"
else
  echo "noise: no result"
  quit 1
end
.endc
.end
