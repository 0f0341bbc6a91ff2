* Input common-mode loop core

* long devices as chains
* The lv models are fitted up to L = 10 um, so every longer device is a series
* chain of segments on one gate and bulk.
.subckt cmloop_nbias d g s b
XS1 d g m1 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS2 m1 g m2 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS3 m2 g m3 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS4 m3 g m4 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS5 m4 g m5 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS6 m5 g m6 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS7 m6 g m7 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS8 m7 g m8 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS9 m8 g m9 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS10 m9 g m10 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS11 m10 g m11 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS12 m11 g m12 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS13 m12 g m13 b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XS14 m13 g s b sg13_lv_nmos w=3.6u l=10u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
.ends cmloop_nbias

.subckt cmloop_ncas d g s b
XS1 d g m1 b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2 m1 g m2 b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3 m2 g m3 b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4 m3 g m4 b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5 m4 g m5 b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6 m5 g s b sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends cmloop_ncas

.subckt cmloop_nsink d g s b
XS1 d g m1 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS2 m1 g m2 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS3 m2 g m3 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS4 m3 g m4 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS5 m4 g m5 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS6 m5 g m6 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS7 m6 g m7 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS8 m7 g m8 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS9 m8 g m9 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS10 m9 g m10 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS11 m10 g m11 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS12 m11 g m12 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS13 m12 g m13 b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XS14 m13 g s b sg13_lv_nmos w=7.2u l=10u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
.ends cmloop_nsink

.subckt cmloop_psource d g s b
XS1 d g m1 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS2 m1 g m2 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS3 m2 g m3 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS4 m3 g m4 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS5 m4 g m5 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS6 m5 g m6 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS7 m6 g m7 b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS8 m7 g s b sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends cmloop_psource

* The loop is drawn as a core with the amplifier output (amp) and the output
* source gates (gate) on separate ports, so a testbench can break it there.
.subckt cmloop_core vdd vss inp inn vcm ib amp gate

* bias input, 100 nA pulled out of ib
XMPB0 ib ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sink gate bias
XMPB1 vbn ib vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3.6/10 um x 14, half an output sink
XMNB1 vbn vbn vss vss cmloop_nbias

* cascode biases
XMPB2 vbnc ib vdd vdd sg13_lv_pmos w=1.4u l=8u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 0.3/10 um x 6, weak diodes lift vbnc to about 0.4 V
XMNB2 vbnc vbnc vss vss cmloop_ncas
XMNB3 vbpc vbnc vss vss cmloop_ncas
* 0.5/10 um x 2, puts vbpc about 0.5 V below vdd
XMPB3_1 vbpc vbpc pb3_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB3_2 pb3_1 vbpc vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second-stage bias, 50 nA through an NMOS mirror
* XMP6 and XMPB4 take their gates from their own line (ib2), because the
* gate-drain leakage of XMP6 would carry the amp swing into ib, which sets Iq and
* the tails, and at 70 C that path around the loop swamps the return ratio
* below a few Hz.
XMPB5 nb5 ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB5 nb5 nb5 vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB6 ib2 nb5 vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB6 ib2 ib2 vdd vdd sg13_lv_pmos w=2.8u l=8u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

* zero resistor bias
* MNR1 is one unit of MN5 at the same current per unit, so rep sits at the DC
* level of n1. XMPB4 delivers about 29 nA against 370 nA in XMP6, which is why MN5
* has 13 units rather than 16. MNR2 sets the gate drive of the triode chain from
* n1. The chain then tracks 1/gm of a device at a fixed current, like the input
* pair, which keeps the zero and the crossover in place over the corners. Do not
* tie the chain's gates to vdd: at ff the gate leakage would put tens of nA into n1.
XMPB4 vrz ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 vrz vrz rep vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 rep rep vss vss sg13_lv_nmos w=0.4u l=10u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* input stage, mean of inp and inn against vcm
XMPTA tail_a ib vdd vdd sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPTB tail_b ib vdd vdd sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMA1 n1 inp tail_a tail_a sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA2 y vcm tail_a tail_a sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB1 n1 inn tail_b tail_b sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB2 y vcm tail_b tail_b sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1.2/2, narrow enough to lift y with n1, so MN4 runs at about the Vds of MN3
XMN3 y y vss vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN4 n1 y vss vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* second stage, 370 nA
* MNC5 keeps the drain of MN5 low, close to that of its replica MNR1.
XMP6 amp ib2 vdd vdd sg13_lv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNC5 amp vbnc n5d vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 13 units of 0.4/10, one per MNR1: the low W/L lifts n1 to about 155 mV at ff,
* 70 C, above the saturation voltage of MN4
XMN5 n5d n1 vss vss sg13_lv_nmos w=5.2u l=10u ng=13 as=0.952p ad=0.952p ps=10.36u pd=10.36u

* Miller capacitor, two 8 pF plates
XCC1 mid amp cap_cmim w=72.5u l=72.5u
XCC2 mid amp cap_cmim w=72.5u l=72.5u

* zero resistor, about 17 Mohm of triode units
XMNRZ1 rz1 vrz n1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ2 rz2 vrz rz1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ3 rz3 vrz rz2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ4 rz4 vrz rz3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ5 rz5 vrz rz4 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ6 rz6 vrz rz5 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRZ7 mid vrz rz6 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output source and sink on inp, about 70 nA idle
* Sources and sinks are over 1000 um2 each because their mismatch and flicker
* land on the input as a differential current.
* 16/8 um x 8: 1024 um2, W for 1.4 uA net drive at ss
XMPO_P src_p gate vdd vdd cmloop_psource
XMPC_P inp vbpc src_p vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNC_P inp vbnc snk_p vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 7.2/10 um x 14: 1008 um2, twice MNB1
XMNO_P snk_p vbn vss vss cmloop_nsink

* output source and sink on inn
* 16/8 um x 8: 1024 um2, W for 1.4 uA net drive at ss
XMPO_N src_n gate vdd vdd cmloop_psource
XMPC_N inn vbpc src_n vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNC_N inn vbnc snk_n vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 7.2/10 um x 14: 1008 um2, twice MNB1
XMNO_N snk_n vbn vss vss cmloop_nsink

.ends cmloop_core
