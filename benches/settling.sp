settling: C10 step of one CDAC side and the act delay
* ==============================================================================
* settling.sp                     CDAC settling against the act delay
* ==============================================================================

.include ../spice/cdac_side.spice

.param period = 125n
.param start  = 300n
.param edge   = 0.5n
.param stepup = 1

* ------------------------------------------------------------------ supplies
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0

vrefsrc vref_src 0 pwl(0 0 200n {vref})
rref    vref_src vref 20
cref    vref 0 50p

vcmsrc  vcm_src 0 pwl(0 0 200n {vref/2})
rcm     vcm_src vcm 50
ccm     vcm 0 20p

vcmtsrc vcmt_src 0 pwl(0 0 200n 0.6)
rcmt    vcmt_src vcmt 50
ccmt    vcmt 0 10p

vinsrc  vin_src 0 pwl(0 0 200n {vref/2})
rin     vin_src vin 300

* ------------------------------------------------------------------ controller side
* One sampling clock (clock 0), the hold edge at clock 1, C10 moves at clock 2.
vclk    clk_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk    clk_src clk 1k

vsmpreq smp_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+period} {vdd} {start+period+edge} 0)
rsmpreq smp_src smp_req 1k
vtopreq top_src 0 pwl(0 0 200n {vdd} {start+period/2} {vdd} {start+period/2+edge} 0)
rtopreq top_src top_req 1k
vactreq act_src 0 pwl(0 0 {start+period} 0 {start+period+edge} {vdd})
ractreq act_src act_req 1k

vmid    mid_src 0 pwl(0 0 200n {vdd} {start} {vdd} {start+edge} 0 {start+period} 0 {start+period+edge} {vdd})
* ctrl_buffer inverts, so the C10 sources give the complement of the level
* that the switch must see, as the controller bridge does.
vmid10  mid10_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+period} {vdd}
+ {start+period+edge} 0 {start+2*period} 0 {start+2*period+edge} {vdd})
vup10   up10_src 0 pwl(0 0 200n {vdd} {start+2*period} {vdd} {start+2*period+edge} {(1-stepup)*vdd})
vdn10   dn10_src 0 pwl(0 0 200n {vdd} {start+2*period} {vdd} {start+2*period+edge} {stepup*vdd})

rmid10  mid10_src mid10_in 1k
rup10   up10_src up10_in 1k
rdn10   dn10_src dn10_in 1k
xbufmid mid10_in mid10 vdd vss ctrl_buffer
xbufup  up10_in up10 vdd vss ctrl_buffer
xbufdn  dn10_in dn10 vdd vss ctrl_buffer

* act held through calibration: act_req2 rises at the first clk edge and
* stays up across the next two, then falls between edges
vacthold hold_src 0 pwl(0 0 200n {vdd})
racthold hold_src act_hold2 1k
vactreq2 act2_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} 640n {vdd} {640e-9+edge} 0)
ractreq2 act2_src act_req2 1k

rmid9 mid_src mid9 1k
rmid8 mid_src mid8 1k
rmid7 mid_src mid7 1k
rmid6 mid_src mid6 1k
rmid5 mid_src mid5 1k
rmid4 mid_src mid4 1k
rmid3 mid_src mid3 1k
rmid2 mid_src mid2 1k
rmid1 mid_src mid1 1k
rmid0 mid_src mid0 1k
rup9 up9 0 1k
rup8 up8 0 1k
rup7 up7 0 1k
rup6 up6 0 1k
rup5 up5 0 1k
rup4 up4 0 1k
rup3 up3 0 1k
rup2 up2 0 1k
rup1 up1 0 1k
rup0 up0 0 1k
rdn9 dn9 0 1k
rdn8 dn8 0 1k
rdn7 dn7 0 1k
rdn6 dn6 0 1k
rdn5 dn5 0 1k
rdn4 dn4 0 1k
rdn3 dn3 0 1k
rdn2 dn2 0 1k
rdn1 dn1 0 1k
rdn0 dn0 0 1k

* ------------------------------------------------------------------ circuit
xphase clk smp_req top_req act_req hold_low smp smpt act vdd vss phase_gen
rhold  hold_low 0 1k

xside top vin vref vcm vdd vss smp
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0 cdac_side

xtop top other vcmt smpt vdd vss top_switch

* other side as its array capacitance
cother other 0 1.2p

* limiter gate of the comparator, and its wire
xlimit vss top vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlimit_other vss other vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_top top 0 1f
cwire_other other 0 1f

* act load: the two delay-line NAND inputs
xactn vss act vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xactp vdd act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* second phase_gen with act_hold high, same act load
xphase2 clk req_low req_low act_req2 act_hold2 smp2 smpt2 act2 vdd vss phase_gen
rreqlow req_low 0 1k
xact2n  vss act2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xact2p  vdd act2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set num_threads=1
save v(top) v(act) v(act2) v(act2_src) v(clk_src) v(vdd) v(vref_src)

let settle_worst = 0
let pulse_worst = 0
let runs = 0
let hold_ok = 1

foreach direction 1 0
  alterparam stepup = $direction
  reset
  tran 0.1n 670n

  * edges
  meas tran vddv find v(vdd) at=540n
  meas tran vrefv find v(vref_src) at=540n
  let half = vddv/2
  let tclk = -1
  let tfall = -1
  let trise = -1
  meas tran tclk when v(clk_src)=half rise=1 td=545n
  meas tran tfall when v(act)=half fall=1 td=545n
  meas tran trise when v(act)=half rise=1 td=545n
  if tclk < 0 | tfall < tclk | trise < tfall
    echo act edges not measured
    quit 1
  end

  * act pulse in the first 5 ns after the edge where act_req rises (425 ns
  * here, 300 ns for act2). The edge crossings are measured only once the
  * peak shows a pulse, so no measure fails when there is none.
  meas tran treq when v(clk_src)=half rise=1 td=420n
  meas tran treq2 when v(clk_src)=half rise=1 td=250n
  let tlate = treq + 5n
  let tlate2 = treq2 + 5n
  meas tran peak max v(act) from=$&treq to=$&tlate
  meas tran peak2 max v(act2) from=$&treq2 to=$&tlate2
  if peak > half
    meas tran tup when v(act)=half rise=1 td=$&treq
    meas tran tdown when v(act)=half fall=1 td=$&tup
    let width = (tdown - tup)*1e9
    if width > pulse_worst
      let pulse_worst = width
    end
  end
  if peak2 > half
    meas tran tup2 when v(act2)=half rise=1 td=$&treq2
    meas tran tdown2 when v(act2)=half fall=1 td=$&tup2
    let width = (tdown2 - tup2)*1e9
    if width > pulse_worst
      let pulse_worst = width
    end
  end

  * Both sides move in opposite directions, so each side gets half of the
  * quarter-LSB band (vref/512 differential).
  let band = vrefv/512/8
  meas tran vfinal find v(top) at=669n
  let error = abs(v(top) - vfinal)
  let tsettle = -1
  meas tran tsettle when error=band fall=last td=550n
  if tsettle < tclk
    echo settling not measured
    quit 1
  end
  let settle = (tsettle - tclk)*1e9
  if settle > settle_worst
    let settle_worst = settle
  end

  * act_hold: act2 low until act_req2, then high across the clk edges at
  * start+period and start+2*period, and low again just after act_req2
  let tclk0 = -1
  let trise2 = -1
  let tfall2 = -1
  meas tran tclk0 when v(clk_src)=half rise=1 td=250n
  meas tran trise2 when v(act2)=half rise=1 td=250n
  meas tran tfall2 when v(act2)=half fall=1 td=250n
  let before2 = vddv
  let during2 = 0
  meas tran before2 max v(act2) from=250n to=299n
  meas tran during2 min v(act2) from=360n to=638n
  let hold_delay = (trise2 - tclk0)*1e9
  if tclk0 < 0 | trise2 < tclk0 | tfall2 < 640e-9 | tfall2 > 643e-9
    let hold_ok = 0
  end
  if before2 > 0.1*vddv | during2 < 0.9*vddv | hold_delay < settle
    let hold_ok = 0
  end
  let runs = runs + 1
end

* figures
let act_delay = (trise - tclk)*1e9
let act_fall = (tfall - tclk)*1e9
let margin = act_delay - settle_worst
if runs = 2
  echo settle_ns = $&settle_worst
  echo act_delay_ns = $&act_delay
  echo act_fall_ns = $&act_fall
  echo margin_ns = $&margin
  echo act_pulse_ns = $&pulse_worst
  echo act_hold_delay_ns = $&hold_delay
  echo act_hold_ok = $&hold_ok
end
quit
.endc

.end
