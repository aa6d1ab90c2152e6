noise_transient: comparator input-referred noise, jitter from seeded comparisons
* ==============================================================================
* noise_transient.sp             comparator noise from seeded comparisons
* ==============================================================================

.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice

* Method. ngspice has no periodic noise analysis, so the figure is an estimate
* from .noise, in two parts that add as rms.
*
* Limiters. A transient of line 1 of a delay_lines pair gives the comparison
* window T (act to the eighth lap) and the mean level of its common source
* node. A held line
* has that node forced through a sensing source, so the sensed current noise is
* the limiter's own. Referred to the top plate through the limiter gm, it is
* weighted by sinc(pi f T)^2 and integrated from 10 kHz, below which drift is
* taken out by calibration. Two lines add.
*
* Jitter. .noise gives the drain current noise of a ring pull-down (input high,
* output forced at mid swing, common source node forced where the stage carries
* the limiter current) and of a pull-up (input low, output at mid swing). Their
* mean densities over the band from 1/T to 1/(2 tick) size seeded trrandom
* sources, one for every pull-down and pull-up of both lines. Each is switched
* on only while its node is between its rails and its stage input selects that
* device, because a device that carries no current makes next to no noise and
* a stationary source on a held node overstates the top-plate noise many times.
* The devices are silent in transient, so these sources are the only noise
* there, and their draws follow the seed of the run.
* Each source holds a level for one tick (100 ps), a fraction of a starved
* falling edge, which reads the integrated noise a few percent low.
* One transient runs the comparator on the CDAC arrays through a sequence of
* comparisons at alternating inputs of about 0.9 mV. A fit of the lap-edge skew
* at 8 laps on the measured top-plate input gives the gain, and the spread
* about the fit, divided by the gain, is the jitter's input-referred share.
* Flicker noise of the ring devices and the limiters' noise inside the ring are
* left out of this part. The limiters' noise is in the first part.

.param vcmt   = 0.6
.param vcm    = 0.45
.param cu     = 2.35f
.param tau    = 0.5n
.param edge   = 0.1n
.param run    = 0
.param period = 60n
.param step   = 1m
.param tick   = 1n
.param idown  = 0
.param iup    = 0

* smooth windows: a node between its rails, and a stage input above mid swing
.func midswing(x, low, high) {0.5*(tanh((x - low - 0.05)/0.02) - tanh((x - high + 0.05)/0.02))}
.func gatehigh(x, low, high) {0.5*(1 + tanh((x - 0.5*(low + high))/0.02))}

* ------------------------------------------------------------------ supplies
vdd     vdd      0 {vdd}
vcmtsrc vcmt_src 0 {vcmt}
rcmt    vcmt_src vcmt 50
ccmt    vcmt     0    10p

* ==============================================================================
* .noise part: lone lines on an ideal top plate
* ==============================================================================
vtop  top  0 dc {vcmt} ac 1
vidle idle 0 0
vacts acts 0 pwl(0 0 1n 0 1.1n {vdd*(1 - run)})
rat   acts timed_act 200

xtimed top timed_act timed top timed_act timed_twin vdd 0 delay_lines
ctimed timed 0 5f
ctimed_twin timed_twin 0 5f

* The idle clamps of line 1 are held off by forcing their gates low, as
* during a comparison, because a clamp on would sink the forced tail.
vnoclamp_held xheld.idle_1 0 0
vnoclamp_free xfree.idle_1 0 0
vnoclamp_down xdown.idle_1 0 0
vnoclamp_up   xup.idle_1   0 0

* limiter: common source node forced and sensed
xheld top idle held top idle held_twin vdd 0 delay_lines
cheld held 0 5f
cheld_twin held_twin 0 5f
vforce force 0 0.5
vsense xheld.tail_1 force 0
hsense sense 0 vsense 1e5

* pull-down: n1 at mid swing, common source node free, for its level
xfree top idle free top idle free_twin vdd 0 delay_lines
cfree free 0 5f
cfree_twin free_twin 0 5f
vcrossfree xfree.n1_1 0 0.9

* pull-down: n1 at mid swing, common source node forced at the free level
xdown top idle down top idle down_twin vdd 0 delay_lines
cdown down 0 5f
cdown_twin down_twin 0 5f
vdowntail  xdown.tail_1 0 0.5
vcrossdown crossdown 0 dc 0.9 ac 1
vsensedown xdown.n1_1 crossdown 0
hsensedown sensedown 0 vsensedown 1e5

* pull-up: n2 at mid swing while n1 sits low
xup top idle up top idle up_twin vdd 0 delay_lines
cup up 0 5f
cup_twin up_twin 0 5f
vuptail  xup.tail_1 0 0.5
vcrossup crossup 0 dc 0.9 ac 1
vsenseup xup.n2_1 crossup 0
hsenseup senseup 0 vsenseup 1e5

* ==============================================================================
* transient part: comparator on the CDAC arrays
* ==============================================================================

* ------------------------------------------------------------------ controls
* Each period: top plates released, input step on the bottom plates, act for
* the comparison, then the plates held at vcmt again for about 10 ns.
vsmpt smpt_src 0 pulse({vdd} {vdd*(1-run)} 2n {edge} {edge} {period-11n} {period})
vact  act_src  0 pulse(0 {vdd*run} 6n {edge} {edge} {period-16n} {period})
rsmpt smpt_src smpt 200
ract  act_src  act  200
rlaps1 laps1 0 1k
rlaps0 laps0 0 1k

* ------------------------------------------------------------------ CDAC sides
* The input alternates in sign from one period to the next.
vbpa botp_src botp_mid pulse(0 {run*step/2} 3n {2*edge} {2*edge} {period-12n} {2*period})
vbpb botp_mid 0        pulse({vcm} {vcm - run*step/2} {period+3n} {2*edge} {2*edge} {period-12n} {2*period})
vbna botn_src botn_mid pulse(0 {-run*step/2} 3n {2*edge} {2*edge} {period-12n} {2*period})
vbnb botn_mid 0        pulse({vcm} {vcm + run*step/2} {period+3n} {2*edge} {2*edge} {period-12n} {2*period})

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

* ------------------------------------------------------------------ random clock
* trrandom draws a new level only at a time-step breakpoint, so this pulse
* places one at the start of every tick.
vtick tick 0 pulse(0 1 0 {tick/10} {tick/10} {tick*0.4} {tick})
rtick tick 0 1k

* ------------------------------------------------------------------ ring noise, line 1
* Unit random levels are currents into 1 Ohm, because trrandom voltage sources
* stopped the transient next to the sensing sources of the .noise part.
ird10 0 rd10 dc 0 trrandom(2 {tick} 0 1 0)
rrd10 rd10 0 1
iru10 0 ru10 dc 0 trrandom(2 {tick} 0 1 0)
rru10 ru10 0 1
ird11 0 rd11 dc 0 trrandom(2 {tick} 0 1 0)
rrd11 rd11 0 1
iru11 0 ru11 dc 0 trrandom(2 {tick} 0 1 0)
rru11 ru11 0 1
ird12 0 rd12 dc 0 trrandom(2 {tick} 0 1 0)
rrd12 rd12 0 1
iru12 0 ru12 dc 0 trrandom(2 {tick} 0 1 0)
rru12 ru12 0 1
ird13 0 rd13 dc 0 trrandom(2 {tick} 0 1 0)
rrd13 rd13 0 1
iru13 0 ru13 dc 0 trrandom(2 {tick} 0 1 0)
rru13 ru13 0 1
ird14 0 rd14 dc 0 trrandom(2 {tick} 0 1 0)
rrd14 rd14 0 1
iru14 0 ru14 dc 0 trrandom(2 {tick} 0 1 0)
rru14 ru14 0 1
bdown10 xdut.xlines.n0_1 xdut.xlines.tail_1 i = {idown}*v(rd10)*midswing(v(xdut.xlines.n0_1), v(xdut.xlines.tail_1), v(vdd))*gatehigh(v(xdut.xlines.n4_1), v(xdut.xlines.tail_1), v(vdd))
bdown11 xdut.xlines.n1_1 xdut.xlines.tail_1 i = {idown}*v(rd11)*midswing(v(xdut.xlines.n1_1), v(xdut.xlines.tail_1), v(vdd))*gatehigh(v(xdut.xlines.n0_1), v(xdut.xlines.tail_1), v(vdd))
bdown12 xdut.xlines.n2_1 xdut.xlines.tail_1 i = {idown}*v(rd12)*midswing(v(xdut.xlines.n2_1), v(xdut.xlines.tail_1), v(vdd))*gatehigh(v(xdut.xlines.n1_1), v(xdut.xlines.tail_1), v(vdd))
bdown13 xdut.xlines.n3_1 xdut.xlines.tail_1 i = {idown}*v(rd13)*midswing(v(xdut.xlines.n3_1), v(xdut.xlines.tail_1), v(vdd))*gatehigh(v(xdut.xlines.n2_1), v(xdut.xlines.tail_1), v(vdd))
bdown14 xdut.xlines.n4_1 xdut.xlines.tail_1 i = {idown}*v(rd14)*midswing(v(xdut.xlines.n4_1), v(xdut.xlines.tail_1), v(vdd))*gatehigh(v(xdut.xlines.n3_1), v(xdut.xlines.tail_1), v(vdd))
bup10   vdd xdut.xlines.n0_1 i = {iup}*v(ru10)*midswing(v(xdut.xlines.n0_1), v(xdut.xlines.tail_1), v(vdd))*(1 - gatehigh(v(xdut.xlines.n4_1), v(xdut.xlines.tail_1), v(vdd)))
bup11   vdd xdut.xlines.n1_1 i = {iup}*v(ru11)*midswing(v(xdut.xlines.n1_1), v(xdut.xlines.tail_1), v(vdd))*(1 - gatehigh(v(xdut.xlines.n0_1), v(xdut.xlines.tail_1), v(vdd)))
bup12   vdd xdut.xlines.n2_1 i = {iup}*v(ru12)*midswing(v(xdut.xlines.n2_1), v(xdut.xlines.tail_1), v(vdd))*(1 - gatehigh(v(xdut.xlines.n1_1), v(xdut.xlines.tail_1), v(vdd)))
bup13   vdd xdut.xlines.n3_1 i = {iup}*v(ru13)*midswing(v(xdut.xlines.n3_1), v(xdut.xlines.tail_1), v(vdd))*(1 - gatehigh(v(xdut.xlines.n2_1), v(xdut.xlines.tail_1), v(vdd)))
bup14   vdd xdut.xlines.n4_1 i = {iup}*v(ru14)*midswing(v(xdut.xlines.n4_1), v(xdut.xlines.tail_1), v(vdd))*(1 - gatehigh(v(xdut.xlines.n3_1), v(xdut.xlines.tail_1), v(vdd)))

* ------------------------------------------------------------------ ring noise, line 2
ird20 0 rd20 dc 0 trrandom(2 {tick} 0 1 0)
rrd20 rd20 0 1
iru20 0 ru20 dc 0 trrandom(2 {tick} 0 1 0)
rru20 ru20 0 1
ird21 0 rd21 dc 0 trrandom(2 {tick} 0 1 0)
rrd21 rd21 0 1
iru21 0 ru21 dc 0 trrandom(2 {tick} 0 1 0)
rru21 ru21 0 1
ird22 0 rd22 dc 0 trrandom(2 {tick} 0 1 0)
rrd22 rd22 0 1
iru22 0 ru22 dc 0 trrandom(2 {tick} 0 1 0)
rru22 ru22 0 1
ird23 0 rd23 dc 0 trrandom(2 {tick} 0 1 0)
rrd23 rd23 0 1
iru23 0 ru23 dc 0 trrandom(2 {tick} 0 1 0)
rru23 ru23 0 1
ird24 0 rd24 dc 0 trrandom(2 {tick} 0 1 0)
rrd24 rd24 0 1
iru24 0 ru24 dc 0 trrandom(2 {tick} 0 1 0)
rru24 ru24 0 1
bdown20 xdut.xlines.n0_2 xdut.xlines.tail_2 i = {idown}*v(rd20)*midswing(v(xdut.xlines.n0_2), v(xdut.xlines.tail_2), v(vdd))*gatehigh(v(xdut.xlines.n4_2), v(xdut.xlines.tail_2), v(vdd))
bdown21 xdut.xlines.n1_2 xdut.xlines.tail_2 i = {idown}*v(rd21)*midswing(v(xdut.xlines.n1_2), v(xdut.xlines.tail_2), v(vdd))*gatehigh(v(xdut.xlines.n0_2), v(xdut.xlines.tail_2), v(vdd))
bdown22 xdut.xlines.n2_2 xdut.xlines.tail_2 i = {idown}*v(rd22)*midswing(v(xdut.xlines.n2_2), v(xdut.xlines.tail_2), v(vdd))*gatehigh(v(xdut.xlines.n1_2), v(xdut.xlines.tail_2), v(vdd))
bdown23 xdut.xlines.n3_2 xdut.xlines.tail_2 i = {idown}*v(rd23)*midswing(v(xdut.xlines.n3_2), v(xdut.xlines.tail_2), v(vdd))*gatehigh(v(xdut.xlines.n2_2), v(xdut.xlines.tail_2), v(vdd))
bdown24 xdut.xlines.n4_2 xdut.xlines.tail_2 i = {idown}*v(rd24)*midswing(v(xdut.xlines.n4_2), v(xdut.xlines.tail_2), v(vdd))*gatehigh(v(xdut.xlines.n3_2), v(xdut.xlines.tail_2), v(vdd))
bup20   vdd xdut.xlines.n0_2 i = {iup}*v(ru20)*midswing(v(xdut.xlines.n0_2), v(xdut.xlines.tail_2), v(vdd))*(1 - gatehigh(v(xdut.xlines.n4_2), v(xdut.xlines.tail_2), v(vdd)))
bup21   vdd xdut.xlines.n1_2 i = {iup}*v(ru21)*midswing(v(xdut.xlines.n1_2), v(xdut.xlines.tail_2), v(vdd))*(1 - gatehigh(v(xdut.xlines.n0_2), v(xdut.xlines.tail_2), v(vdd)))
bup22   vdd xdut.xlines.n2_2 i = {iup}*v(ru22)*midswing(v(xdut.xlines.n2_2), v(xdut.xlines.tail_2), v(vdd))*(1 - gatehigh(v(xdut.xlines.n1_2), v(xdut.xlines.tail_2), v(vdd)))
bup23   vdd xdut.xlines.n3_2 i = {iup}*v(ru23)*midswing(v(xdut.xlines.n3_2), v(xdut.xlines.tail_2), v(vdd))*(1 - gatehigh(v(xdut.xlines.n2_2), v(xdut.xlines.tail_2), v(vdd)))
bup24   vdd xdut.xlines.n4_2 i = {iup}*v(ru24)*midswing(v(xdut.xlines.n4_2), v(xdut.xlines.tail_2), v(vdd))*(1 - gatehigh(v(xdut.xlines.n3_2), v(xdut.xlines.tail_2), v(vdd)))

.control
set num_threads=1
option method=gear reltol=1e-4
* the default sparse solver, because KLU breaks .noise
option sparse
* The operating point of the whole deck fails until the circuit is built
* again under these options.
reset

set count  = 16
set tick   = 100e-12

* ------------------------------------------------------------------ window
save timed timed_act vdd xtimed.tail_1
* eight laps of the extracted line take about 60 ns at slow
tran 10p 120n
let half = 0.5*v(vdd)[0]
let tact = -1
let tend = -1
meas tran tact when v(timed_act)=$&half rise=1
meas tran tend when v(timed)=$&half rise=8
let window = tend - tact
if tact le 0 or window le 0
  echo "noise_transient: no window"
  quit 1
end
meas tran vtail avg v(xtimed.tail_1) from=$&tact to=$&tend
let supply = v(vdd)[0]
set window = $&window
* act stays up 6 ns longer than one line's eight laps, and the plates are held
* for 10 ns between comparisons
let period = window + 22e-9
set period = $&period
set tail = $&vtail
let cross = (supply + vtail)/2
alter vforce dc = $&vtail
alter vcrossfree dc = $&cross
alter vcrossdown dc = $&cross
alter vcrossup dc = $&cross
alter vuptail dc = $&vtail

* ------------------------------------------------------------------ pull-down bias
delete all
op
let freetail = v(xfree.tail_1)
alter vdowntail dc = $&freetail
set freetail = $&freetail

* ------------------------------------------------------------------ limiter density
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
let limiter_mv = sqrt(2*area)*1e3
set limiter_mv = $&limiter_mv

* ------------------------------------------------------------------ ring densities
* Mean current density over the band from 1/T to 1/(2 tick), in A^2/Hz.
let low  = 1/$window
let high = 0.5/$tick
set low  = $&low
set high = $&high
noise v(sensedown) vcrossdown dec 20 10meg 100g
setplot noise3
let f    = frequency
let n    = length(f)
let si   = (onoise_spectrum/1e5)^2
let band = (f ge $low) * (f le $high)
let df   = f[1,n-1] - f[0,n-2]
let inside = band[1,n-1]*band[0,n-2]
let sdown = mean(0.5*(si[1,n-1] + si[0,n-2])*df*inside)/mean(df*inside)
set sdown = $&sdown

noise v(senseup) vcrossup dec 20 10meg 100g
setplot noise5
let f    = frequency
let n    = length(f)
let si   = (onoise_spectrum/1e5)^2
let band = (f ge $low) * (f le $high)
let df   = f[1,n-1] - f[0,n-2]
let inside = band[1,n-1]*band[0,n-2]
let sup  = mean(0.5*(si[1,n-1] + si[0,n-2])*df*inside)/mean(df*inside)
set sup = $&sup

if $sdown le 0 or $sup le 0
  echo "noise_transient: no ring density"
  quit 1
end

* ------------------------------------------------------------------ comparisons
* A held sample of variance s2 and length tick has the low-frequency density
* 2 s2 tick, so each source gets s = sqrt(S/(2 tick)).
let sigmadown = sqrt($sdown/(2*$tick))
let sigmaup   = sqrt($sup/(2*$tick))
alterparam idown  = $&sigmadown
alterparam iup    = $&sigmaup
alterparam tick   = $tick
alterparam period = $period
alterparam run    = 1
reset
delete all
save act topp topn vdd xdut.end1 xdut.end2
let stop = $count*$period
tran 20p $&stop

let half  = 0.5*v(vdd)[0]
let count = $count
let skew  = vector(count)
let vid   = vector(count)
let k = 0
while k lt count
  let rank = k + 1
  let t0   = -1
  let t1   = -1
  let t2   = -1
  meas tran t0 when v(act)=$&half rise=$&rank
  meas tran t1 when v(xdut.end1)=$&half rise=$&rank
  meas tran t2 when v(xdut.end2)=$&half rise=$&rank
  let late = t0 + $period - 16e-9
  if t0 le 0 or t1 le t0 or t2 le t0 or t1 gt late or t2 gt late
    echo "noise_transient: comparison $&rank did not finish"
    quit 1
  end
  let before = t0 - 0.1e-9
  meas tran vp find v(topp) at=$&before
  meas tran vn find v(topn) at=$&before
  let skew[k] = (t2 - t1)*1e12
  let vid[k]  = (vp - vn)*1e3
  let k = k + 1
end

* ------------------------------------------------------------------ fit
let mv    = mean(vid)
let ms    = mean(skew)
let dv    = vid - mv
let ds    = skew - ms
let slope = mean(dv*ds)/mean(dv*dv)
let rest  = ds - slope*dv
let spread_ps  = sqrt(mean(rest*rest)*count/(count - 2))
let jitter_mv  = spread_ps/abs(slope)
* one line's share of the skew spread
let jitter_ps  = spread_ps/sqrt(2)
let input_mv   = sqrt($limiter_mv^2 + jitter_mv^2)
let window_ns  = $window*1e9
let gain_ps_per_mv = abs(slope)
let vid_mv     = mean(abs(vid))

* ------------------------------------------------------------------ figures
if slope gt 0 and $limiter_mv gt 0 and spread_ps gt 0
  echo "input_mv = $&input_mv"
  echo "limiter_mv = $limiter_mv"
  echo "jitter_mv = $&jitter_mv"
  echo "jitter_ps = $&jitter_ps"
  echo "skew_sigma_ps = $&spread_ps"
  echo "gain_ps_per_mv = $&gain_ps_per_mv"
  echo "vid_mv = $&vid_mv"
  echo "comparisons = $count"
  echo "window_ns = $&window_ns"
  echo "tail_v = $tail"
  echo "down_density = $sdown"
  echo "up_density = $sup"
else
  echo "noise_transient: no result"
  quit 1
end
.endc
.end
