lines: polarity of the bare delay-line pair at 0.9 mV
* ==============================================================================
* lines.sp                       bare delay-line pair, polarity at 0.9 mV
* ==============================================================================

.param vcmt = 0.6
.param vcm  = 0.45
.param step = 0
.param edge = 0.1n

* ------------------------------------------------------------------ supplies
vdd  vdd  0 {vdd}
vcmt vcmt 0 {vcmt}

* ------------------------------------------------------------------ limiter gates
* Each gate floats on a 1.2 pF cap_cmim once its reset opens, as a CDAC top
* plate does, so the lines' kickback moves it as it would in the comparator.
vreset reset 0 pwl(0 1 5n 1 {5n+edge} 0)
sreset1 top1 vcmt reset 0 topreset
sreset2 top2 vcmt reset 0 topreset
.model topreset sw vt=0.5 vh=0 ron=200 roff=1e12

xc1 top1 bot1 cap_cmim w=28.3u l=28.3u
xc2 top2 bot2 cap_cmim w=28.3u l=28.3u

vbot1 bot1 0 pwl(0 {vcm} 6n {vcm} {6n+2*edge} {vcm + step/2})
vbot2 bot2 0 pwl(0 {vcm} 6n {vcm} {6n+2*edge} {vcm - step/2})

* ------------------------------------------------------------------ start
vact act_src 0 pwl(0 0 12n 0 {12n+edge} {vdd})
ract act_src act 200

* ------------------------------------------------------------------ pair
xdut top1 act out1 top2 act out2 vdd 0 delay_lines

* lap counter clock inputs as loads
cload1 out1 0 2f
cload2 out2 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4

* ------------------------------------------------------------------ transfer
* A 1 mV differential step on the bottom plates, read on the gates just
* before act, gives the share that the limiters' gate load leaves.
alterparam step = 1e-3
reset
save top1 top2
tran 20p 11.9n
meas tran v10 find v(top1) at=5.9n
meas tran v20 find v(top2) at=5.9n
meas tran v11 find v(top1) at=11.9n
meas tran v21 find v(top2) at=11.9n
let transfer = ((v11 - v21) - (v10 - v20))/1e-3
if transfer le 0.5 or transfer gt 1
  echo "lines: gate transfer out of range"
  quit 1
end
set transfer = $&transfer

* ------------------------------------------------------------------ both polarities
* The line with the higher gate runs faster, so at +0.9 mV out1 reaches its
* eighth rising edge first.
foreach polarity 1 -1
  let volts = $polarity*0.9e-3/$transfer
  alterparam step = $&volts
  reset
  delete all
  save out1 out2 top1 top2 vdd
  tran 10p 100n
  let half = 0.5*v(vdd)[0]
  let edge1 = -1
  let edge2 = -1
  meas tran edge1 when v(out1)=$&half rise=8
  meas tran edge2 when v(out2)=$&half rise=8
  meas tran vg1 find v(top1) at=11.9n
  meas tran vg2 find v(top2) at=11.9n
  if edge1 le 12n or edge2 le 12n
    echo "lines: no eighth edge"
    quit 1
  end
  let skew = $polarity*(edge2 - edge1)*1e12
  let right = skew gt 0
  let vid = (vg1 - vg2)*1e3
  let lap = (edge1 + edge2 - 24n)/16*1e9
  if $polarity gt 0
    set skew_pos = $&skew
    set right_pos = $&right
    set vid_pos = $&vid
    set lap_pos = $&lap
  else
    set skew_neg = $&skew
    set right_neg = $&right
    set vid_neg = $&vid
  end
end

* ------------------------------------------------------------------ figures
let polarity_ok = $right_pos * $right_neg
echo "polarity_ok = $&polarity_ok"
echo "skew_pos_ps = $skew_pos"
echo "skew_neg_ps = $skew_neg"
echo "vid_pos_mv = $vid_pos"
echo "vid_neg_mv = $vid_neg"
echo "lap_ns = $lap_pos"
echo "gate_transfer = $transfer"
.endc
.end
