* Integrator reset switches

.subckt integrator_reset vdd vss inp inn outp outn vcms rst

* reset complement
* minimum inverter
XMI1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* short inputs and outputs separately, never an input to an output
* 1/1, injection is harmless because the reset opens once at start
XMSI inp rst inn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN outp rst outn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP outp rstb outn vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start the sense node at the output mean
* 0.3/2, only charges the sense capacitors
XMSCP outp rst vcms vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSCN outn rst vcms vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends integrator_reset
