* Integrator OTA

.subckt integrator_ota vdd vss inp inn outp outn vocm vcms ib cmfb_out load_gate
+ boostn_out boostn_gate boostp_out boostp_gate

* bias from ib
* 2/2 diode for the 100 nA line
XMPB ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink bias. The sinks copy XMNF1 at its own drain voltage, because the boost
* amplifiers hold the fold nodes at vfref. The wide upper device puts vfref
* near 0.13 V, which leaves the output its swing at 1.08 V.
XMPN vfg ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 150/1, wide so vfref sits near 0.13 V
XMNF2 vfg vfg vfref vss sg13_lv_nmos w=150u l=1u ng=15 as=27.2p ad=27.2p ps=165.4u pd=165.4u
XMNF1 vfref vfg vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos cascode bias
XMNM vbpc vfg vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCB vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair, weak inversion
* 44 unit fingers of 2/2 at ib each: 4.4 uA tail
XMPT tail ib vdd vdd sg13_lv_pmos w=88u l=2u ng=44 as=15.64p ad=14.96p ps=107.6u pd=103u
* 160/1 in weak inversion at 2.2 uA: gm about 70 uS, electrode pole 15 to 18 us
XMP1 foldn inp tail vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
XMP2 foldp inn tail vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u

* folding sinks and cascodes
* 25 unit fingers of 2/2, the finger of XMNF1: 2.55 uA
XMNS1 foldn vfg vss vss sg13_lv_nmos w=50u l=2u ng=25 as=8.84p ad=8.84p ps=60.84u pd=60.84u
XMNS2 foldp vfg vss vss sg13_lv_nmos w=50u l=2u ng=25 as=8.84p ad=8.84p ps=60.84u pd=60.84u
* 4/1, gain-boosted, drawn as two 2/1 halves in ABBA
XMNC1 outn boostn_gate foldn vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMNC2 outp boostp_gate foldp vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Boost the nmos cascodes. The lv nmos reaches a gm/gds of only about 30, so
* without this the output resistance and the dc gain stay near 60 dB.
* 2/2 at ib: 100 nA per boost amplifier
XMBT1 btn ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA1 boostn_out foldn btn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBR1 dbn vfref btn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBL1 boostn_out dbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBD1 dbn dbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBT2 btp ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA2 boostp_out foldp btp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBR2 dbp vfref btp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBL2 boostp_out dbp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBD2 dbp dbp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Dominant pole of each boost loop. About 100 fF puts the boost crossover at
* 0.4 to 1.5 MHz, far above the integrator's 10 kHz and under the fold-node
* pole near 8 MHz.
XCBN boostn_out vss cap_cmim w=8.16u l=8.16u
XCBP boostp_out vss cap_cmim w=8.16u l=8.16u

* cmfb-controlled loads
* 6/2 in three fingers: 0.33 uA per output branch
XMPS1 topn load_gate vdd vdd sg13_lv_pmos w=6u l=2u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMPS2 topp load_gate vdd vdd sg13_lv_pmos w=6u l=2u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 8/1, wide for a low saturation voltage at 1.08 V, drawn as two 4/1 halves
* around the sources
XMPC1 outn vbpc topn vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMPC2 outp vbpc topp vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* Output common-mode sense. Capacitive sensing follows +-0.3 V per side, where
* a gate-input pair runs out of headroom or compresses. Four back-to-back diode
* pairs per side set the dc level and stay close to linear over that swing.
* Hazard: they are hundreds of gigaohms at 0 C, so a dc analysis with rst low
* needs abstol=1e-14 and a nodeset near vdd/2. An operating point in reset is
* always safe, because the reset ties vcms to the outputs.
* 0.5 pF per side, 2 % of Cint
XCSP outp vcms cap_cmim w=18.26u l=18.26u
XCSN outn vcms cap_cmim w=18.26u l=18.26u
* 12/0.5, four back-to-back pairs per side: near-linear over +-0.3 V. About 38 fA of gate and junction
* leakage leaves the sense node at 0 C, so the chains are kept wide to hold its drop to a few mV.
XMRP1 outp prp1 prp1 prp1 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP2 prp2 prp1 prp1 prp1 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP3 prp2 prp3 prp3 prp3 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP4 prp4 prp3 prp3 prp3 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP5 prp4 prp5 prp5 prp5 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP6 prp6 prp5 prp5 prp5 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP7 prp6 prp7 prp7 prp7 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRP8 vcms prp7 prp7 prp7 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN1 outn prn1 prn1 prn1 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN2 prn2 prn1 prn1 prn1 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN3 prn2 prn3 prn3 prn3 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN4 prn4 prn3 prn3 prn3 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN5 prn4 prn5 prn5 prn5 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN6 prn6 prn5 prn5 prn5 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN7 prn6 prn7 prn7 prn7 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRN8 vcms prn7 prn7 prn7 sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cmfb amplifier, drives the loads through load_gate
* Tail as four 20/2 segments, 2.5 times XMNF1. A single 2 um device ran 10 to
* 37 % above its ratio from DIBL, because its drain sits far above XMNF1's
* 0.1 to 0.14 V.
XMNT1 cmtail vfg cmt1 vss sg13_lv_nmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u
XMNT2 cmt1 vfg cmt2 vss sg13_lv_nmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u
XMNT3 cmt2 vfg cmt3 vss sg13_lv_nmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u
XMNT4 cmt3 vfg vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u
* 1/1 pair, the CMFB gain needs no more
XMNA cmref vcms cmtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR cmfb_out vocm cmtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.5/2 diodes, the vocm side drives the loads at a ratio of 4
XMPA cmref cmref vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR cmfb_out cmfb_out vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Cross-coupled half-size loads cut the pair imbalance that the output
* common mode needs to a third, so it stays within 2.5 mV of vocm.
XMPXA cmref cmfb_out vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPXR cmfb_out cmref vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

.ends integrator_ota
