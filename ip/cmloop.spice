* Input common-mode loop

* The core is a drawn cell, joined here with amp and gate tied to close the loop
.subckt cmloop vdd vss inp inn vcm ib
Xcore vdd vss inp inn vcm ib drive drive cmloop_core
.ends cmloop
