noise: comparator input-referred noise, limiters and delay-line jitter
* ==============================================================================
* noise.sp                       comparator input-referred noise estimate
* ==============================================================================

* Method. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate from .noise, in two parts that add
* as rms. Transients of the lines give only the comparison window, the edge
* slews and durations and the time gain.
*
* Window and gain. One delay_lines pair runs on ideal top plates at +vid
* (vid split equally between the lines), with act rising at 1 ns, as in a
* conversion comparison (8 laps, laps1 = laps0 = 0), and once more at -vid.
* The window T runs from act to the eighth output edge. The time gain is the
* change of the skew at the eighth edge over the change of the input, in ps
* a mV. Both inputs go to the same pair, so that under mismatch the gain
* holds no offset of a second pair.
*
* Limiters. A held line has its common source node forced through a sensing
* source at the mean level of that node over the window, so the sensed
* current noise is the limiter's own. Referred to the top plate through the
* limiter gm, it is weighted by sinc(pi f T)^2 and integrated from 10 kHz,
* below which drift is taken out by calibration. Two lines add.
*
* Ring jitter. .noise gives the output noise density of a ring node at its
* switching point, held at mid swing through a bias inductor: n1 with its
* input high (pull-down on, common source node forced where the stage carries
* the limiter current), n2 with its input low (pull-up on), and the start
* gate's n0 with act high and n4 forced high (stacked pull-down on) or low
* (feedback pull-up on). The inductor only sets the operating point, so above
* a few kHz the node is free and its noise is that of the stage and its load.
* The noise an edge collects is the change of the node voltage over the edge
* duration te (from the input's mid-swing crossing to the output's), whose
* variance is the density weighted by 4 sin(pi f te)^2 and integrated from
* 1/T. Every edge then moves by sigma_t = v_rms/slew, with the slew taken at
* mid swing in the transient. The edges of all five nodes of both lines up to
* the eighth lap add in power, which gives the skew sigma. n0 takes its own
* densities, and n1 to n4 take those of n1 on falling edges and of n2 on
* rising ones. Divided by the time gain, the skew sigma is the jitter's
* input-referred share. Noise below 1/T, which moves every edge of a
* comparison alike, is left out, and so are the limiters' noise inside the
* ring (it is in the first part) and the lap counters. The calibration's
* comparisons at 16 to 64 laps gain time with the lap count and jitter only
* with its root, so their share is smaller.

.param vcmt = 0.6
.param vid  = 2m

* ------------------------------------------------------------------ supplies
vdd vdd 0 {vdd}

* ==============================================================================
* transient: one pair at +vid, then at -vid
* ==============================================================================
vact act_src 0 pwl(0 0 1n 0 1.1n {vdd})
ract act_src lines_act 200

vplus1  plus_top1  0 {vcmt + vid/2}
vplus2  plus_top2  0 {vcmt - vid/2}

xplus  plus_top1  lines_act plus1  plus_top2  lines_act plus2  vdd 0 delay_lines

* lap counter clock inputs as loads
cplus1  plus1  0 5f
cplus2  plus2  0 5f

* ==============================================================================
* .noise: lone lines on an ideal top plate
* ==============================================================================
vtop  top  0 dc {vcmt} ac 1
vidle idle 0 0

* The idle clamps of line 1 are held off by forcing their gates low, as
* during a comparison, because a clamp on would sink the forced tail.
vnoclamp_held xheld.idle_1 0 0
vnoclamp_free xfree.idle_1 0 0
vnoclamp_down xdown.idle_1 0 0
vnoclamp_up   xup.idle_1   0 0

* ------------------------------------------------------------------ limiter
xheld top idle held top idle held_twin vdd 0 delay_lines
cheld      held      0 5f
cheld_twin held_twin 0 5f
vforce force 0 0.5
vsense xheld.tail_1 force 0
hsense sense 0 vsense 1e5

* ------------------------------------------------------------------ pull-down level
* n1 at mid swing, common source node free, for its level
xfree top idle free top idle free_twin vdd 0 delay_lines
cfree      free      0 5f
cfree_twin free_twin 0 5f
vcrossfree xfree.n1_1 0 0.9

* ------------------------------------------------------------------ pull-down
* n1 at mid swing through the bias inductor, common source node forced at
* the free level. Both bias inductors are 1 uH in the transient, because at
* 1 H it stopped with 'timestep too small' at its first step, and are set to
* 1 H before .noise.
xdown top idle down top idle down_twin vdd 0 delay_lines
cdown      down      0 5f
cdown_twin down_twin 0 5f
vdowntail  xdown.tail_1 0 0.5
vcrossdown crossdown 0 dc 0.9 ac 1
ldown      xdown.n1_1 crossdown 1u

* ------------------------------------------------------------------ pull-up
* n2 at mid swing through the bias inductor while n1 sits low
xup top idle up top idle up_twin vdd 0 delay_lines
cup      up      0 5f
cup_twin up_twin 0 5f
vuptail  xup.tail_1 0 0.5
vcrossup crossup 0 dc 0.9 ac 1
lup      xup.n2_1 crossup 1u

* ------------------------------------------------------------------ start gate
* n0 at mid swing through bias inductors with act high, line 1 with n4
* forced high (stacked pull-down on), line 2 with n4 forced at the low level
* (feedback pull-up on)
vstartact start_act 0 {vdd}
xstart top start_act start top start_act start_twin vdd 0 delay_lines
cstart      start      0 5f
cstart_twin start_twin 0 5f
vstarthigh   xstart.n4_1 0 {vdd}
vstartlow    xstart.n4_2 0 0.5
vstarttail1  xstart.tail_1 0 0.5
vstarttail2  xstart.tail_2 0 0.5
vcrossstart1 crossstart1 0 dc 0.9 ac 1
vcrossstart2 crossstart2 0 dc 0.9 ac 1
lstart1      xstart.n0_1 crossstart1 1u
lstart2      xstart.n0_2 crossstart2 1u

.control
set num_threads=1
option method=gear reltol=1e-4
* the default sparse solver, because KLU breaks .noise
option sparse
* The operating point of the whole deck fails until the circuit is built
* again under these options.
reset

* ------------------------------------------------------------------ lines
save vdd lines_act plus1 plus2 plus_top1 plus_top2
save xplus.tail_1 xplus.tail_2
save xplus.n0_1 xplus.n1_1 xplus.n2_1 xplus.n3_1 xplus.n4_1
save xplus.n0_2 xplus.n1_2 xplus.n2_2 xplus.n3_2 xplus.n4_2
* eight laps of the extracted line take about 63 ns at slow
tran 10p 85n
let supply = v(vdd)[0]
let half   = 0.5*supply
let tact   = -1
let tp1    = -1
let tp2    = -1
meas tran tact when v(lines_act)=$&half rise=1
meas tran tp1 when v(plus1)=$&half rise=8
meas tran tp2 when v(plus2)=$&half rise=8
meas tran tp1_4 when v(plus1)=$&half rise=4
meas tran tp2_4 when v(plus2)=$&half rise=4
if tact le 0 or tp1 le tact or tp2 le tact
  echo "noise: lines did not finish eight laps"
  quit 1
end
let window = (tp1 + tp2)/2 - tact
let vhigh  = v(plus_top1)[0]
let vlow   = v(plus_top2)[0]
let input  = 2*(vhigh - vlow)
set vhigh = $&vhigh
set vlow = $&vlow
set input = $&input
set half = $&half
set tact = $&tact
let skew4 = (tp2_4 - tp1_4)*1e12
let skew8 = (tp2 - tp1)*1e12
set skew4_pos = $&skew4
set skew8_pos = $&skew8
meas tran tail1 avg v(xplus.tail_1) from=$&tact to=$&tp1
meas tran tail2 avg v(xplus.tail_2) from=$&tact to=$&tp2
let vtail = (tail1 + tail2)/2

* ------------------------------------------------------------------ edges
* Duration and mid-swing slew of every ring edge of both lines of xplus up
* to the eighth lap. Node k follows node k - 1, and n0 follows n4 a lap
* later on its falling edge, or act on its first.
let edges = 0
let duration = vector(200)*0
let slew     = vector(200)*0
let falling  = vector(200)*0
let owner    = vector(200)*0
let stage    = vector(200)*0
foreach line 1 2
  let level = (supply + tail$line)/2
  set level = $&level
  let tend  = -1
  meas tran tend when v(xplus.n3_$line)=$level rise=8
  if tend le tact
    echo "noise: line $line did not finish eight laps"
    quit 1
  end
  set prev = 4
  foreach node 0 1 2 3 4
    let rate = deriv(v(xplus.n{$node}_$line))
    let lap = 1
    while lap le 8
      foreach down 1 0
        if $down eq 1
          set sense = fall
        else
          set sense = rise
        end
        let tout = -1
        meas tran tout when v(xplus.n{$node}_$line)=$level $sense=$&lap
        if tout gt 0 and tout le tend
          let tin  = -1
          let dvdt = 0
          let before = lap
          if $down eq 1 and $node eq 0
            let before = lap - 1
          end
          if before lt 1
            meas tran tin when v(lines_act)=$&half rise=1
          else
            if $down eq 1
              meas tran tin when v(xplus.n{$prev}_$line)=$level rise=$&before
            else
              meas tran tin when v(xplus.n{$prev}_$line)=$level fall=$&before
            end
          end
          if tin le 0 or tout le tin
            echo "noise: no input edge ahead of $sense $&lap of n{$node}_$line"
            quit 1
          end
          meas tran dvdt find rate at=$&tout
          if abs(dvdt) le 0
            echo "noise: no slew at $sense $&lap of n{$node}_$line"
            quit 1
          end
          let duration[edges] = tout - tin
          let slew[edges]     = abs(dvdt)
          let falling[edges]  = $down
          let owner[edges]    = $line
          let stage[edges]    = $node
          let edges = edges + 1
        end
      end
      let lap = lap + 1
    end
    set prev = $node
  end
end

* Up to the eighth rising edge of n3 a line makes 8 laps of four edges and 7
* of six.
if edges ne 148
  echo "noise: $&edges ring edges found, 148 expected"
  quit 1
end
set window = $&window
set edges = $&edges
let cross = (supply + vtail)/2
alter vforce dc = $&vtail
alter vcrossfree dc = $&cross
alter vcrossdown dc = $&cross
alter vcrossup dc = $&cross
alter vuptail dc = $&vtail
alter vstartlow dc = $&vtail
alter vstarttail2 dc = $&vtail
alter vcrossstart1 dc = $&cross
alter vcrossstart2 dc = $&cross
set tail = $&vtail
set cross = $&cross

* ------------------------------------------------------------------ pull-down bias
delete all
alter ldown = 1
alter lup = 1
alter lstart1 = 1
alter lstart2 = 1
op
let freetail = v(xfree.tail_1)
alter vdowntail dc = $&freetail
alter vstarttail1 dc = $&freetail
let node_down = v(xdown.n1_1)
let node_up   = v(xup.n2_1)
let node_start1 = v(xstart.n0_1)
let node_start2 = v(xstart.n0_2)
if abs(node_down - $cross) gt 1e-3 or abs(node_up - $cross) gt 1e-3 or abs(node_start1 - $cross) gt 1e-3 or abs(node_start2 - $cross) gt 1e-3
  echo "noise: ring nodes not at mid swing"
  quit 1
end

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

* ------------------------------------------------------------------ ring node densities
noise v(xdown.n1_1) vcrossdown dec 40 1meg 1t
noise v(xup.n2_1) vcrossup dec 40 1meg 1t
noise v(xstart.n0_1) vcrossstart1 dec 40 1meg 1t
noise v(xstart.n0_2) vcrossstart2 dec 40 1meg 1t

* ------------------------------------------------------------------ edge jitter
setplot noise9
let f      = frequency
let n      = length(f)
let band   = f ge 1/$window
let svdown = noise3.onoise_spectrum^2
let svup   = noise5.onoise_spectrum^2
let svstartdown = noise7.onoise_spectrum^2
let svstartup   = onoise_spectrum^2
let df     = f[1,n-1] - f[0,n-2]
let sum1   = 0
let sum2   = 0
let fall_var  = 0
let rise_var  = 0
let fall_v2   = 0
let rise_v2   = 0
let fall_slew = 0
let rise_slew = 0
let fall_count = 0
let rise_count = 0
let e = 0
while e lt $edges
  let te = tran1.duration[e]
  let s  = tran1.slew[e]
  let w  = 4*sin(pi*f*te)^2*band
  if tran1.falling[e] gt 0.5
    let g = svdown*w
    if tran1.stage[e] lt 0.5
      let g = svstartdown*w
    end
  else
    let g = svup*w
    if tran1.stage[e] lt 0.5
      let g = svstartup*w
    end
  end
  let v2 = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
  let t2 = v2/(s*s)
  if tran1.owner[e] lt 1.5
    let sum1 = sum1 + t2
  else
    let sum2 = sum2 + t2
  end
  if tran1.falling[e] gt 0.5
    let fall_var   = fall_var + t2
    let fall_v2    = fall_v2 + v2
    let fall_slew  = fall_slew + s
    let fall_count = fall_count + 1
  else
    let rise_var   = rise_var + t2
    let rise_v2    = rise_v2 + v2
    let rise_slew  = rise_slew + s
    let rise_count = rise_count + 1
  end
  let e = e + 1
end

if fall_count lt 1 or rise_count lt 1 or sum1 le 0 or sum2 le 0
  echo "noise: no edge jitter"
  quit 1
end

* ------------------------------------------------------------------ time gain
* The pair runs again with its inputs swapped. The bias inductors go back to
* 1 uH for this transient, and the jitter plot is set again after it.
set jitterplot = $curplot
alter ldown = 1u
alter lup = 1u
alter lstart1 = 1u
alter lstart2 = 1u
alter vplus1 dc = $vlow
alter vplus2 dc = $vhigh
tran 10p 85n
let tm1 = -1
let tm2 = -1
meas tran tm1 when v(plus1)=$half rise=8
meas tran tm2 when v(plus2)=$half rise=8
meas tran tm1_4 when v(plus1)=$half rise=4
meas tran tm2_4 when v(plus2)=$half rise=4
if tm1 le $tact or tm2 le $tact
  echo "noise: lines did not finish eight laps at -vid"
  quit 1
end
let skew4 = (tm2_4 - tm1_4)*1e12
let skew8 = (tm2 - tm1)*1e12
let gain_ps_per_mv = ($skew8_pos - skew8)/($input*1e3)
set gain = $&gain_ps_per_mv
set skew4_neg = $&skew4
set skew8_neg = $&skew8
setplot $jitterplot

* ------------------------------------------------------------------ figures
let skew_sigma_ps  = sqrt(sum1 + sum2)*1e12
let jitter_ps      = sqrt((sum1 + sum2)/2)*1e12
let jitter_mv      = skew_sigma_ps/$gain
let input_mv       = sqrt($limiter_mv^2 + jitter_mv^2)
let fall_edge_ps   = sqrt(fall_var/fall_count)*1e12
let rise_edge_ps   = sqrt(rise_var/rise_count)*1e12
let fall_noise_mv  = sqrt(fall_v2/fall_count)*1e3
let rise_noise_mv  = sqrt(rise_v2/rise_count)*1e3
let fall_slew_v_per_ns = fall_slew/fall_count*1e-9
let rise_slew_v_per_ns = rise_slew/rise_count*1e-9
let edges_per_line = $edges/2
let window_ns      = $window*1e9

if $gain gt 0 and $limiter_mv gt 0
  echo "input_mv = $&input_mv"
  echo "limiter_mv = $limiter_mv"
  echo "jitter_mv = $&jitter_mv"
  echo "jitter_ps = $&jitter_ps"
  echo "skew_sigma_ps = $&skew_sigma_ps"
  echo "gain_ps_per_mv = $gain"
  echo "edges_per_line = $&edges_per_line"
  echo "fall_edge_ps = $&fall_edge_ps"
  echo "rise_edge_ps = $&rise_edge_ps"
  echo "fall_noise_mv = $&fall_noise_mv"
  echo "rise_noise_mv = $&rise_noise_mv"
  echo "fall_slew_v_per_ns = $&fall_slew_v_per_ns"
  echo "rise_slew_v_per_ns = $&rise_slew_v_per_ns"
  echo "window_ns = $&window_ns"
  echo "tail_v = $tail"
  let vid_mv = $input*1e3/2
  echo "vid_mv = $&vid_mv"
  echo "skew4_pos_ps = $skew4_pos"
  echo "skew8_pos_ps = $skew8_pos"
  echo "skew4_neg_ps = $skew4_neg"
  echo "skew8_neg_ps = $skew8_neg"
else
  echo "noise: no result"
  quit 1
end
.endc
.end
