* madtdc conversion from power-up with the design weights
* ==============================================================================
* conversion.sp                  one conversion from a supply ramp
* ==============================================================================

.include ../spice/madtdc_ctrl.spice
.include ../spice/cdac_side.spice
.include ../spice/lap_counter.spice
.include ../spice/tdc_comparator.spice
.include ../spice/vernier_tdc.spice
.include ../spice/madtdc_core.spice

.param vid=0.55
.param tclk=125n
.param tedge=50n
.param trst=30n
.param rsource=200

* ------------------------------------------------------------------ supplies
* The references and the input rise with the supply, so that the operating
* point at t = 0 has every node at zero (design notes, 4.6).
vsupply vdd_src 0 pwl(0 0 20n {vdd})
rsupply vdd_src vdd 0.5
vground vss 0 0
vrefsrc vref_src 0 pwl(0 0 20n {vref})
rref    vref_src vref 10
vcmsrc  vcm_src 0 pwl(0 0 20n {vref/2})
rcm     vcm_src vcm 10
vcmtsrc vcmt_src 0 pwl(0 0 20n 0.6)
rcmt    vcmt_src vcmt 10

* ------------------------------------------------------------------ input
* Each input leaves the common mode with a 5 ns edge before the hold phase ends.
vinpsrc vinp_src 0 pwl(0 0 20n {vref/2} 50n {vref/2} 55n {vref/2 + vid/2})
rinp    vinp_src vinp {rsource}
vinnsrc vinn_src 0 pwl(0 0 20n {vref/2} 50n {vref/2} 55n {vref/2 - vid/2})
rinn    vinn_src vinn {rsource}
vidmark vid_mark 0 {vid}

* ------------------------------------------------------------------ clock and control
vclksrc clk_src 0 pulse(0 {vdd} {tedge} 1n 1n {tclk/2 - 1n} {tclk})
rclk    clk_src clk 100
vrstsrc rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst    rst_src rst_n 100
vskip   skip_src 0 {vdd}
rskip   skip_src cal_skip 100

* ------------------------------------------------------------------ converter
xcore vdd vss vref vcm vcmt vinp vinn clk rst_n cal_skip
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ dout_valid cal_done cal_error madtdc_core

* output pins see a pad-like load
cload11 dout11 0 50f
cload10 dout10 0 50f
cload9  dout9  0 50f
cload8  dout8  0 50f
cload7  dout7  0 50f
cload6  dout6  0 50f
cload5  dout5  0 50f
cload4  dout4  0 50f
cload3  dout3  0 50f
cload2  dout2  0 50f
cload1  dout1  0 50f
cload0  dout0  0 50f

.save v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid) v(clk) v(vid_mark) v(vdd)
+ v(xcore.topp) v(xcore.topn) v(xcore.act) v(xcore.done) v(xcore.lead) v(xcore.smp_req) i(vsupply)

.control
set num_threads=1

* ------------------------------------------------------------------ transient
* The maximum step of 0.1 ns carries every comparison through. Steps of
* 0.25 to 1 ns stop with 'timestep too small' while no bridge is switching,
* and the cause is not yet found (design notes, 4.3 and 4.8).
tran 0.1n 2.31u

* ------------------------------------------------------------------ timing
* The controller starts sampling at a clock edge a few clocks after reset,
* so the conversion is found from the first rise of smp_req.
let tclk = 125n
let tedge = 50n
let ndecide = 11
meas tran vdd_value find v(vdd) at=2.25u
let vhalf = vdd_value / 2
meas tran tsample when v(xcore.smp_req)=$&vhalf rise=1
let tstart = tedge + tclk * floor((tsample - tedge) / tclk)
let topdiff = v(xcore.topp) - v(xcore.topn)
echo "conversion_start = $&tstart"

* ------------------------------------------------------------------ decisions
* done and lead 1 ns ahead of each latching edge. The top plates are sampled
* three times ahead of act, so that the settled value can be extrapolated
* before the delay lines' kickback moves the floating plates, and again when
* act rises and when done rises (or 2 ns ahead of the edge when it never does).
* Every value is preset out of range, because a failed meas keeps the value
* of its last success.
let settle_step = 4n
let settle_lead = 0.5n
let unset = 1e9
echo "settle_step = $&settle_step"
let k = 1
while k <= ndecide
  set index = "$&k"
  let tlatch = tstart + (4 + k) * tclk
  let tlook = tlatch - 1n
  let tfrom = tlatch - tclk + 5n
  let act_rise = unset
  meas tran act_rise when v(xcore.act)=$&vhalf rise=1 from=$&tfrom
  if act_rise ge tlatch
    let act_rise = tlatch
    echo "decision{$index}_act = not measured"
  else
    echo "decision{$index}_act = $&act_rise"
  end

  let done_at = unset
  meas tran done_at find v(xcore.done) at=$&tlook
  let lead_at = unset
  meas tran lead_at find v(xcore.lead) at=$&tlook
  let tend = tlatch - 2n
  let done_rise = unset
  meas tran done_rise when v(xcore.done)=$&vhalf rise=1 from=$&act_rise
  if done_rise lt tend
    let tend = done_rise
  end

  let sample = 1
  while sample le 5
    set number = "$&sample"
    let twhen = act_rise - settle_lead - (3 - sample) * settle_step
    if sample eq 4
      let twhen = act_rise
    end
    if sample eq 5
      let twhen = tend
    end
    let top_value = unset
    meas tran top_value find topdiff at=$&twhen
    if top_value ge unset
      let top_value = 0
      set top_text = "not measured"
    else
      set top_text = "$&top_value"
    end
    if sample le 3
      echo "decision{$index}_settle{$number} = $top_text"
    end
    if sample eq 4
      echo "decision{$index}_top_act = $top_text"
    end
    if sample eq 5
      echo "decision{$index}_top_end = $top_text"
    end
    let sample = sample + 1
  end

  if done_at ge unset
    echo "decision{$index}_done = not measured"
  else
    echo "decision{$index}_done = $&done_at"
  end
  if lead_at ge unset
    echo "decision{$index}_lead = not measured"
  else
    echo "decision{$index}_lead = $&lead_at"
  end
  let k = k + 1
end

* ------------------------------------------------------------------ code and current
let tread = tstart + 16 * tclk - 20n
let bit = 11
while bit >= 0
  set index = "$&bit"
  meas tran dout_level find v(dout{$index}) at=$&tread
  echo "dout_bit{$index} = $&dout_level"
  let bit = bit - 1
end
meas tran vid_value find v(vid_mark) at=10n
let tend = tstart + 16 * tclk
meas tran idd_avg avg i(vsupply) from=$&tstart to=$&tend
let idd_core_ua = -idd_avg * 1e6
echo "vid_value = $&vid_value"
echo "vdd_value = $&vdd_value"
echo "idd_core_ua = $&idd_core_ua"
.endc
.end
