.subckt rx_term padp padn tapp tapn vcm_in vdd vss
* PAD AND ESD
Cpadp padp vss {200f*cap_scale}
Cpadn padn vss {200f*cap_scale}

* TERMINATION
* Each 50 ohm arm is split in half, so the taps carry half the pad swing at vcm_in.
Rpadp padp tapp {25*res_scale}
Rcmp tapp vcm_in {25*res_scale}
Rpadn padn tapn {25*res_scale}
Rcmn tapn vcm_in {25*res_scale}
Ccm vcm_in vss {2p*cap_scale} $ centre tap decoupling, 80 ohm at 1 GHz

* WIRE
Cwtapp tapp vss {0.15f*cap_scale}
Cwtapn tapn vss {0.15f*cap_scale}
.ends rx_term
