* Integrating capacitors

.subckt integrator_cint inp inn outp outn

* four 6.25 pF units per side for a common-centroid layout
* 64.55 um square: 6.25 pF, four units per side make 25 pF
XC1 outn inp cap_cmim w=64.55u l=64.55u
XC2 outn inp cap_cmim w=64.55u l=64.55u
XC3 outn inp cap_cmim w=64.55u l=64.55u
XC4 outn inp cap_cmim w=64.55u l=64.55u
XC5 outp inn cap_cmim w=64.55u l=64.55u
XC6 outp inn cap_cmim w=64.55u l=64.55u
XC7 outp inn cap_cmim w=64.55u l=64.55u
XC8 outp inn cap_cmim w=64.55u l=64.55u
.ends integrator_cint
