* Bias distribution

* Long NMOS mirror device
.subckt bias_nstack d g s b
* 38/10 in four fingers, eight in series: twice the DAC unit's width, which cuts the stack's noise
* by a fifth and gives 25 mV of VGS back to the source resistor's drop
XS1 d  g m1 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS2 m1 g m2 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS3 m2 g m3 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS4 m3 g m4 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS5 m4 g m5 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS6 m5 g m6 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS7 m6 g m7 b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
XS8 m7 g s  b sg13_lv_nmos w=38u l=10u ng=4 as=12.92p ad=12.92p ps=78.72u pd=78.72u
.ends bias_nstack

* Half chain for the block bias lines
* It keeps the finger width and W/L of the long chain, because one short segment at the same W/L
* gives 57 nA instead of 100 nA.
* 19/10 in two fingers, four in series
.subckt bias_nshort d g s b
XS1 d  g m1 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS2 m1 g m2 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS3 m2 g m3 b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
XS4 m3 g s  b sg13_lv_nmos w=19u l=10u ng=2 as=6.46p ad=6.46p ps=39.36u pd=39.36u
.ends bias_nshort

.subckt bias vdd vss iref ib_int ib_cm ib_cmp iref_p iref_n vocm

* Reference diode, stacked
* two 16/10 segments: 20 um cascode for 0.5 %/V at ff, 70 C
XMNC0a iref iref mnc0_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC0b mnc0_m iref nb_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMN0 nb_x nb_x ns0 vss bias_nstack
* 20 segments of 48 by 0.5 um, 495 kOhm: gm R about 1.5, which cuts the stack's flicker by 2.5
* Every stack on nb_x has its own equal resistor, so the ratios hold. XMN0's noise reaches both DAC
* units and adds coherently, so it is the largest term, but a larger resistor does not fit: XMNC2
* keeps only 88 mV across itself at ss, 1.08 V, 0 C.
* drawn as two halves of ten segments in series, interleaved with XRN1's and XRN2's
XRN0 ns0 vss vss rppd w=0.5u l=48u b=19

* Sink for the P unit's reference
* The stack only gets Vds = Vgs, about 3.6 UT at the fast corner and 70 C, where a 5 um cascode lets
* the current follow the drain by more than 1 %/V. The 20 um cascodes bring that to about 0.5 %/V.
XMN1 np_x nb_x ns1 vss bias_nstack
XRN1 ns1 vss vss rppd w=0.5u l=48u b=19
XMNC1a iref_p iref mnc1_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC1b mnc1_m iref np_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* Sink for the local PMOS mirror
XMN2 nn_x nb_x ns2 vss bias_nstack
XRN2 ns2 vss vss rppd w=0.5u l=48u b=19
XMNC2a pb_d iref mnc2_m vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNC2b mnc2_m iref nn_x vss sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* PMOS mirror, stacked diodes
* 40 segments of 48 by 0.5 um, about 3840 squares: 990 kOhm, gm R about 4
* drawn as two halves of twenty segments in series, ABBA with XRP1's
XRP0 vdd pb_s0 vss rppd w=0.5u l=48u b=39
* 180/10, W/L 18 in deep weak inversion: 1800 um2 for flicker, and 20 mV less VSG than 90/10
XMP0 pb_x pb_x pb_s0 vdd sg13_lv_pmos w=180u l=10u ng=20 as=61.2p ad=61.2p ps=373.6u pd=373.6u
XMPC0 pb_d pb_d pb_x pb_x sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=208.8u pd=208.8u

* Source for the N unit's reference
XRP1 vdd pb_s1 vss rppd w=0.5u l=48u b=39
XMP1 pn_x pb_x pb_s1 vdd sg13_lv_pmos w=180u l=10u ng=20 as=61.2p ad=61.2p ps=373.6u pd=373.6u
XMPC1 iref_n pb_d pn_x pn_x sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=208.8u pd=208.8u

* Block bias sinks
XMN3 ni_x nb_x ns3 vss bias_nshort
XRN3 ns3 vss vss rppd w=0.5u l=48u b=19
* 4/5 cascode, enough for a block bias line
XMNC3 ib_int iref ni_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 nc_x nb_x ns4 vss bias_nshort
XRN4 ns4 vss vss rppd w=0.5u l=48u b=19
XMNC4 ib_cm iref nc_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 nk_x nb_x ns5 vss bias_nshort
XRN5 ns5 vss vss rppd w=0.5u l=48u b=19
XMNC5 ib_cmp iref nk_x vss sg13_lv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mid-supply reference
* Four equal PMOS diodes, each in its own well with its bulk on its source, drop VDD/4 each at a
* few nA, so the middle node sits at VDD/2.
* 1/10 diodes: 0.1 to 38 nA over corners
XMV1 vm1 vm1 vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV2 vocm vocm vm1 vm1 sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV3 vm3 vm3 vocm vocm sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV4 vss vss vm3 vm3 sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
