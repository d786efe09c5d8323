.subckt ctle inp inn outp outn vbn vdd vss
* LOADS
Rloadp vdd outp {185*res_scale} $ 0.25 V at 1.35 mA, the vref_cm replica drop
Rloadn vdd outn {185*res_scale}

* INPUT PAIR
* LVT rather than SLVT puts the sources near 0.18 V at vcm_in 0.5 V. That splits the headroom between
* the tails and the pair, and at the 900 mVppd level both devices of the pair stay in saturation.
Ninp outn inp sp vss nmos_lvt l=20n nfin=10 m=40 asej=7.29e-15 adej=7.29e-15 psej=5.94e-7 pdej=5.94e-7 $ 3.4 uA per fin, gm/Id near 17
Ninn outp inn sn vss nmos_lvt l=20n nfin=10 m=40 asej=7.29e-15 adej=7.29e-15 psej=5.94e-7 pdej=5.94e-7

* DEGENERATION
* Most of the degeneration is a triode device of the pair's flavour at the pair's gate-source voltage,
* so its resistance follows 1/gm of the pair over process and temperature and not res_scale. A resistor
* alone left gm Rdeg / 2 at 1.23 with slow devices, 125 C and low resistors, and the peaking at 5.08 dB.
Rsensep inp ncm {10k*res_scale} $ input common mode for the triode gate, 10 kohm because 20 kohm stopped the noise analysis at ss, 125 C, low resistors
Rsensen inn ncm {10k*res_scale}
Csense ncm vss {200f*cap_scale} $ 1 ns, holds the gate against the sources' swing
Ntri sp ncm sn vss nmos_lvt l=20n nfin=10 m=4 asej=7.29e-15 adej=7.29e-15 psej=5.94e-7 pdej=5.94e-7 $ with Rdeg, DC gain 0.55 from the pads at tt
Rdeg sp sn {900*res_scale} $ a resistor for a quarter, without which compression falls to 886 mVppd at ss, -40 C, low resistors
Cdeg sp sn {1.2p*cap_scale} $ zero at 0.61 GHz, with the tails' output conductance across the degeneration

* TAILS
Ntailp sp vbn vss vss nmos_rvt l=20n nfin=10 m=15 asej=7.29e-15 adej=7.29e-15 psej=5.94e-7 pdej=5.94e-7 $ 150 fins, 1.35 mA at 0.18 V drain
Ntailn sn vbn vss vss nmos_rvt l=20n nfin=10 m=15 asej=7.29e-15 adej=7.29e-15 psej=5.94e-7 pdej=5.94e-7

* WIRE
Cwoutp outp vss {0.15f*cap_scale}
Cwoutn outn vss {0.15f*cap_scale}
Cwsp sp vss {0.15f*cap_scale}
Cwsn sn vss {0.15f*cap_scale}
Cwncm ncm vss {0.15f*cap_scale}
.ends ctle
