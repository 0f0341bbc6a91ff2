* Tri-level current DAC

* Long NMOS mirror device
* The 80 um channel is built as eight 10 um segments, because the model is fitted up to L = 10 um.
.subckt idac_nstack d g s b
* 19/10 in two fingers, eight in series: 1520 um2 at IC about 0.5
XS1 d  g m1 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS2 m1 g m2 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS3 m2 g m3 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS4 m3 g m4 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS5 m4 g m5 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS6 m5 g m6 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS7 m6 g m7 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS8 m7 g s  b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
.ends idac_nstack

.subckt idac vdd vss outp outn shunt pos neg iref_p iref_n

* N reference, stacked diodes
* The cascode is sized to put iref_n near 0.35 V at the typical corner, where the unit's drain
* sits, so reference and unit run at nearly the same drain voltage.
* 4/5 cascode; the reference stack puts iref_n near the unit's 0.35 V
XMNC0 iref_n iref_n nref_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0 nref_x nref_x vss vss idac_nstack

* N unit
XMN1 nunit_x nref_x vss vss idac_nstack
XMNC1 nsw iref_n nunit_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* P reference, stacked diodes
* The pair runs in weak inversion (W/L = 9) to keep Vsg, and with it the gate tunnelling current
* that the reference must also supply, small. The 495 kOhm degeneration then cuts the pair's
* flicker noise and Vt mismatch instead.
* 20 segments of 48 by 0.5 um, about 1920 squares: 495 kOhm, cuts the pair's flicker and VT mismatch
XRP0 vdd pref_s vss rppd w=0.5u l=48u b=19
* 90/10, W/L 9 in deep weak inversion: 900 um2, gate leakage near 0.05 %
XMP0 pref_x pref_x pref_s vdd sg13_lv_pmos w=90u l=10u ng=10 as=30.6p ad=30.6p ps=186.8u pd=186.8u
* 100/1 in its own well, five 20 um fingers to keep the extracted netlist small
XMPC0 iref_p iref_p pref_x pref_x sg13_lv_pmos w=100u l=1u ng=5 as=34p ad=34p ps=203.4u pd=203.4u

* P unit, cascode in its own well
XRP1 vdd punit_s vss rppd w=0.5u l=48u b=19
XMP1 punit_x pref_x punit_s vdd sg13_lv_pmos w=90u l=10u ng=10 as=30.6p ad=30.6p ps=186.8u pd=186.8u
XMPC1 psw iref_p punit_x punit_x sg13_lv_pmos w=100u l=1u ng=5 as=34p ad=34p ps=203.4u pd=203.4u

* N unit steering
* 0.5/0.3, little charge per edge; in series with a cascode its resistance does not matter
XSN1 outp  steer_pos   nsw vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN2 outn  steer_neg   nsw vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN3 shunt steer_shunt nsw vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P unit steering
* NMOS here too, because a PMOS switch with its source near 0.35 V would need a gate below vss.
XSP1 psw steer_pos   outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 psw steer_neg   outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP3 psw steer_shunt shunt vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input inverters
* minimum inverters
XIP1 pos_b pos vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP2 pos_b pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN1 neg_b neg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN2 neg_b neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Make-before-break steering
* Each gate turns its own switch on at once and off only after the next path is on, so a unit
* always has a path and its cascode drain never collapses.
* steer_pos = !((steer_shunt + neg) pos_b)
* minimum gates, 0.25 ns of overlap at ss
XAP1 steer_pos steer_shunt ap_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP2 steer_pos neg ap_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP3 ap_m pos_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP4 steer_pos pos_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAP5 ap_p steer_shunt vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAP6 steer_pos neg ap_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* steer_neg = !((steer_shunt + pos) neg_b)
XAN1 steer_neg steer_shunt an_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN2 steer_neg pos an_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN3 an_m neg_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAN4 steer_neg neg_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAN5 an_p steer_shunt vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAN6 steer_neg pos an_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* steer_shunt = !((pos + neg) (steer_pos + steer_neg))
XAS1 steer_shunt pos as_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAS2 steer_shunt neg as_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAS3 as_m steer_pos vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAS4 as_m steer_neg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAS5 as_p1 pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAS6 steer_shunt neg as_p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAS7 as_p2 steer_pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAS8 steer_shunt steer_neg as_p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends idac
