.subckt tgate a b on onb vdd vss nw=1u nl=0.5u pw=2u pl=0.5u
* Sizes are set per use by the instance, with the reason given there.
xn a on b vss sg13_lv_nmos w={nw} l={nl}
xp a onb b vdd sg13_lv_pmos w={pw} l={pl}
.ends
