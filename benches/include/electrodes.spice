* Electrode pair and reference electrode

* reference electrode driven to 0.35 V, which is also the vcm target
Vre ref0 0 0.35
Rre ref0 re 1k

* working electrode with the signal current (a positive iin flows into in_p)
Rsp in_p ep 1k
Cdp ep re 1n
Rctp ep re 10meg
Isig re ep {iin}

* second electrode with no signal
* Isign is zero unless a testbench sets it with alter, for example to share a
* common-mode current between the electrodes or to balance a DAC held on.
Rsn in_n en 1k
Cdn en re 1n
Rctn en re 10meg
Isign re en 0
