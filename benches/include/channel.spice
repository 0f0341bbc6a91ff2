* Channel with its reference current

Iref vdd iref 100n
Xmod vdd 0 in_p in_n ref0 iref strobe cmp_rst int_rst dac_pos dac_neg q modulator
