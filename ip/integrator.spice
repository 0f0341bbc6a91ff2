* Integrator

* The OTA, its capacitors and its reset are drawn cells, joined here with the CMFB and boost loops closed
.subckt integrator vdd vss inp inn outp outn vocm rst ib
Xota vdd vss inp inn outp outn vocm vcms ib cmfb cmfb boostn boostn boostp boostp integrator_ota
Xcint inp inn outp outn integrator_cint
Xreset vdd vss inp inn outp outn vcms rst integrator_reset
.ends integrator
