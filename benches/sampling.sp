sampling: differential sample through both CDAC sides
* ==============================================================================
* sampling.sp                     front-end error of one differential sample
* ==============================================================================

.include ../spice/cdac_side.spice

.param period = 125n
.param start  = 300n
.param edge   = 0.5n
.param vid    = 0.55

* ------------------------------------------------------------------ gain
* Charge sharing on each top plate: 512 units of cap_cmim against the top-plate
* parasitic. The parasitic is 30 fF of array wire, 1 fF of bench wire, 2.4 fF
* of the open top switch and 3.1 fF of limiter gate at 0.60 V (the last two
* from an ac probe of those devices). gain is 0.9706 at typical, 0.9730 at
* cap wcs and 0.9677 at cap bcs.
.param cunit    = {cap_carea*1.2*1.2 + 40e-18*2*(1.2+1.2)}
.param ctop_par = 36.5f
.param gain     = {512*cunit/(512*cunit + ctop_par)}
* vgain only carries the parameter into the control block
vgain gain_probe 0 {gain}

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

* ------------------------------------------------------------------ input
* The input sits at vcm through the hold phase and steps to vcm +- vid/2 as
* sampling starts.
vinpsrc vinp_src 0 pwl(0 0 200n {vref/2} {start} {vref/2} {start+1n} {vref/2+vid/2})
vinnsrc vinn_src 0 pwl(0 0 200n {vref/2} {start} {vref/2} {start+1n} {vref/2-vid/2})
rinp    vinp_src vinp 300
rinn    vinn_src vinn 300

* ------------------------------------------------------------------ controller side
* Hold from the supply ramp, sampling clocks 0 to 3, hold edge at clock 4
vclk    clk_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk    clk_src clk 1k

vsmpreq smp_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+4*period} {vdd} {start+4*period+edge} 0)
rsmpreq smp_src smp_req 1k
vtopreq top_src 0 pwl(0 0 200n {vdd} {start+period/2} {vdd} {start+period/2+edge} 0)
rtopreq top_src top_req 1k
vactreq act_src 0 pwl(0 0 {start+4*period} 0 {start+4*period+edge} {vdd})
ractreq act_src act_req 1k

vmid    mid_src 0 pwl(0 0 200n {vdd} {start} {vdd} {start+edge} 0 {start+4*period} 0 {start+4*period+edge} {vdd})
rmid    mid_src mid 1k
rlow    low 0 1k

* ------------------------------------------------------------------ circuit
xphase clk smp_req top_req act_req low smp smpt act vdd vss phase_gen

xsidep topp vinp vref vcm vdd vss smp
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ mid mid mid mid mid mid mid mid mid mid mid cdac_side

xsiden topn vinn vref vcm vdd vss smp
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ mid mid mid mid mid mid mid mid mid mid mid cdac_side

xtop topp topn vcmt smpt vdd vss top_switch

* limiter gates of the comparator, and their wires
xlimitp vss topp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlimitn vss topn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_topp topp 0 1f
cwire_topn topn 0 1f

* act load: the two delay-line NAND inputs
xactn vss act vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xactp vdd act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set num_threads=1
save v(topp) v(topn) v(gain_probe) v(vref_src)

let runs = 0
foreach input -0.7 0.0012 0.55
  alterparam vid = $input
  reset
  tran 0.2n 885n

  * top-plate differential after the hold edge
  let vdiff = -1
  let top_diff = v(topp) - v(topn)
  meas tran vdiff avg top_diff from=870n to=880n
  meas tran vrefv find v(vref_src) at=870n
  if vdiff = -1
    echo sample not measured
    quit 1
  end

  * error against the charge-sharing gain, in LSB of vref/512
  let g = v(gain_probe)[0]
  let lsb = vrefv/512
  let error = (vdiff + $input*g)/lsb
  echo sample_error_lsb = $&error
  let runs = runs + 1
end
if runs = 3
  echo gain = $&g
end
quit
.endc

.end
