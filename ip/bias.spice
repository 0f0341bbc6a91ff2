* Bias distribution

* Long NMOS mirror device, the same chain as the DAC's N unit
.subckt bias_nstack d g s b
* 19/10 in two fingers, eight in series: the DAC's N unit chain
XS1 d  g m1 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS2 m1 g m2 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS3 m2 g m3 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS4 m3 g m4 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS5 m4 g m5 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS6 m5 g m6 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS7 m6 g m7 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS8 m7 g s  b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
.ends bias_nstack

* Half chain for the block bias lines
* It keeps the finger width and W/L of the long chain, because one short segment at the same W/L
* gives 57 nA instead of 100 nA.
.subckt bias_nshort d g s b
XS1 d  g m1 b sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
XS2 m1 g m2 b sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
XS3 m2 g m3 b sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
XS4 m3 g s  b sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
.ends bias_nshort

.subckt bias vdd vss iref ib_int ib_cm ib_cmp iref_p iref_n vocm

* Reference diode, stacked
* two 16/10 segments: 20 um cascode for 0.5 %/V at ff, 70 C
XMNC0a iref iref mnc0_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC0b mnc0_m iref nb_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* same chain as the DAC's N devices, so every N mirror matches
XMN0 nb_x nb_x vss vss bias_nstack

* Sink for the P unit's reference
* The stack only gets Vds = Vgs, about 4 UT at the fast corner and 70 C, where a 5 um cascode lets
* the current follow the drain by more than 1 %/V. The 20 um cascodes bring that to about 0.5 %/V.
XMN1 np_x nb_x vss vss bias_nstack
XMNC1a iref_p iref mnc1_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC1b mnc1_m iref np_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* Sink for the local PMOS mirror
XMN2 nn_x nb_x vss vss bias_nstack
XMNC2a pb_d iref mnc2_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC2b mnc2_m iref nn_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* PMOS mirror, stacked diodes, degenerated like the DAC's P unit
* 20 segments of 48 by 0.5 um, about 1920 squares: 495 kOhm, as in the DAC's P unit
XRP0 vdd pb_s0 vss rppd w=0.5u l=48u b=19
* 90/10 in deep weak inversion, a copy of the DAC's P unit
XMP0 pb_x pb_x pb_s0 vdd sg13_lv_pmos w=90u l=10u ng=10 as=30.6p ad=30.6p ps=186.8u pd=186.8u
XMPC0 pb_d pb_d pb_x pb_x sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=208.8u pd=208.8u

* Source for the N unit's reference
XRP1 vdd pb_s1 vss rppd w=0.5u l=48u b=19
XMP1 pn_x pb_x pb_s1 vdd sg13_lv_pmos w=90u l=10u ng=10 as=30.6p ad=30.6p ps=186.8u pd=186.8u
XMPC1 iref_n pb_d pn_x pn_x sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=208.8u pd=208.8u

* Block bias sinks
XMN3 ni_x nb_x vss vss bias_nshort
* 4/5 cascode, enough for a block bias line
XMNC3 ib_int iref ni_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 nc_x nb_x vss vss bias_nshort
XMNC4 ib_cm iref nc_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 nk_x nb_x vss vss bias_nshort
XMNC5 ib_cmp iref nk_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mid-supply reference
* Four equal PMOS diodes, each in its own well with its bulk on its source, drop VDD/4 each at a
* few nA, so the middle node sits at VDD/2.
* 1/10 diodes: 0.1 to 38 nA over corners
XMV1 vm1 vm1 vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV2 vocm vocm vm1 vm1 sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV3 vm3 vm3 vocm vocm sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV4 vss vss vm3 vm3 sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire-load estimates
Cw_iref iref vss 20f
Cw_nb_x nb_x vss 50f
Cw_pb_x pb_x vss 30f
Cw_pb_d pb_d vss 20f
Cw_iref_p iref_p vss 20f
Cw_iref_n iref_n vss 20f
Cw_vocm vocm vss 10f

.ends bias
