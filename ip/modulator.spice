* camdelta modulator

.subckt modulator vdd vss in_p in_n vcm iref strobe cmp_rst int_rst dac_pos dac_neg q

* blocks
Xbias vdd vss iref ib_int ib_cm ib_cmp iref_p iref_n vocm bias
Xint vdd vss in_p in_n outp outn vocm int_rst ib_int integrator
Xcm vdd vss in_p in_n vcm ib_cm cmloop
Xdac vdd vss in_p in_n vcm dac_pos dac_neg iref_p iref_n idac
Xcmp vdd vss outp outn strobe cmp_rst q ib_cmp comparator

* wire-load estimates between blocks
Cw_in_p in_p vss 60f
Cw_in_n in_n vss 60f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_vcm vcm vss 40f

.ends modulator
