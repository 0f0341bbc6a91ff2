* comparator offset, decision time and supply current
.include ip/comparator.spice
* The tighter charge tolerance avoids a timestep collapse on ib at the strobe edge.
.option method=gear reltol=1e-4 chgtol=1e-16
.param period=1u
.param vcm={vdd/2}
.param vos=0
.param ramp=1
.csparam supply={vdd}

* supply and bias
vdd vdd 0 {vdd}
ibias ib 0 100n

* strobe and reset; the strobe comes through the kit's buffer, as in the channel,
* so its edge has the shape the comparator sees there (an ideal 1 ns ramp stopped
* some mismatch samples with a timestep collapse on ib)
vclk clkr 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u {period})
xclkbuf clk clkr vdd 0 sg13g2_buf_1
vrst rst 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)

* differential input
* With ramp=1 it moves 0.25 mV per strobe from -8 mV up to +8 mV and back.
* With ramp=0 it steps around the offset vos at the middle of each precharge
* phase: -50 mV, +1 mV, -1 mV, +50 mV, -50 mV.
vramp vr 0 pwl(0 -8m 2u -8m 66u 8m 130u -8m)
vstep vs 0 pwl(0 -50m 2.25u -50m 2.251u 1m 3.25u 1m 3.251u -1m 4.25u -1m 4.251u 50m
+ 5.25u 50m 5.251u -50m)
bdiff vd 0 v={ramp}*v(vr) + (1-{ramp})*(v(vs)+{vos})

* integrator outputs as the source, about 10 kohm and 1 pF per side
bpos sp 0 v={vcm}+v(vd)/2
bneg sn 0 v={vcm}-v(vd)/2
rpos sp inp 10k
rneg sn inn 10k
cpos inp 0 1p
cneg inn 0 1p

x1 vdd 0 inp inn clk rst q ib comparator

* logic input on q
cq q 0 10f

.control
set num_threads=1

* offset from the strobe that first flips q on each ramp
echo "running offset ramps"
tran 20n 132u
let half = supply/2
let t_ramp_up = 0
let t_ramp_dn = 0
meas tran t_ramp_up when v(q)=half rise=1
meas tran t_ramp_dn when v(q)=half fall=1
let edge_up = floor((t_ramp_up - 0.5u)/1u)*1u + 0.5u
let edge_dn = floor((t_ramp_dn - 0.5u)/1u)*1u + 0.5u
meas tran v_up find v(vd) at=$&edge_up
meas tran v_dn find v(vd) at=$&edge_dn
let vos = (v_up + v_dn)/2
let offset = vos*1e3
let hysteresis = (v_up - v_dn)*1e3
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

* static current with clk low and the preamplifier settled
let idd = -i(vdd)
meas tran idd_avg avg idd from=130.1u to=130.4u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"

* decision delays from the clock edge at 50 %, overdrive taken from the offset
echo "running delay steps"
alterparam ramp = 0
alterparam vos = $&vos
reset
tran 20n 7u
let half = supply/2

* A failed meas keeps the value set here, which fails both rows: a missing level counts as a wrong decision,
* and a missing edge as a delay of a second.
let t_up1 = 1
let t_dn1 = 1
let t_up50 = 1
let t_dn50 = 1
meas tran t_up1 when v(q)=half rise=1
meas tran t_dn1 when v(q)=half fall=1
meas tran t_up50 when v(q)=half rise=2
meas tran t_dn50 when v(q)=half fall=2
let d_up1 = (t_up1 - 2.5u)*1e9
let d_dn1 = (t_dn1 - 3.5u)*1e9
let d_up50 = (t_up50 - 4.5u)*1e9
let d_dn50 = (t_dn50 - 5.5u)*1e9
echo "decision_ns_1mv_rise = $&d_up1"
echo "decision_ns_1mv_fall = $&d_dn1"
echo "decision_ns_50mv_rise = $&d_up50"
echo "decision_ns_50mv_fall = $&d_dn50"
let slow1 = max(d_up1, d_dn1)
let slow50 = max(d_up50, d_dn50)
let slowest = max(slow1, slow50)
echo "decision_ns_1mv = $&slow1"
echo "decision_ns_50mv = $&slow50"
echo "decision_ns = $&slowest"

* q held before each next strobe: low after -50 mV (1.5 us), high after +1 mV (2.5 us), low after -1 mV
* (3.5 us), high after +50 mV (4.5 us) and low after -50 mV (5.5 us); a level within 20 % of either rail
* is right, anything else wrong
let q_15 = half
let q_25 = half
let q_35 = half
let q_45 = half
let q_55 = half
meas tran q_15 find v(q) at=2.4u
meas tran q_25 find v(q) at=3.4u
meas tran q_35 find v(q) at=4.4u
meas tran q_45 find v(q) at=5.4u
meas tran q_55 find v(q) at=6.4u
let high = 0.8*supply
let low = 0.2*supply
let wrong_50mv = (q_15 gt low) + (q_45 lt high) + (q_55 gt low)
let wrong_1mv = (q_25 lt high) + (q_35 gt low)
let wrong = wrong_1mv + wrong_50mv
echo "wrong_decisions_1mv = $&wrong_1mv"
echo "wrong_decisions_50mv = $&wrong_50mv"
echo "wrong_decisions = $&wrong"
.endc
.end
