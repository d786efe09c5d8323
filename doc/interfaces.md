# Slice interfaces

The slice is built from nine leaf cells, one subcircuit a file in `circuits/`, and three parents (`comparator`, `subadc`, `slice`) that the decks include. This note fixes what the cells agree on: ports, levels, bias and netlist conventions.

## Netlist conventions

- ASAP7 BSIM-CMG devices, `l=20n`, instance names starting with `N`, bulk of NMOS on `vss` and of PMOS on `vdd`.
- Every device carries junction areas from its fin count, for a diffusion 27 nm long on each side of the gate: `asej=adej=nfin*7.29e-16` and `psej=pdej=nfin*5.4e-8+5.4e-8`. Fingers in parallel use `m`.
- Resistors and capacitors are ideal elements written as `{value*res_scale}` and `{value*cap_scale}`, because ASAP7 has no passive devices.
- Every net that a cell drives, outputs included, carries `{0.15f*cap_scale}` of wire to `vss`. In `preamp`, `cml_master`, `cml_latch` and `cml2cmos` it is `{0.15f*cap_scale*wire_cmp}`.
- Global parameters `vdd`, `res_scale`, `cap_scale` and `wire_cmp` come from the corner header.
- No ideal source, switch, delay or controlled source inside a cell.

## Bias

| Net | Meaning |
|---|---|
| `vbn` | gate of an `nmos_rvt` mirror that carries 9.9 uA per fin at a 0.3 V drain at tt, 8.4 at ss and 11.8 to 12.1 at ff |
| `vbp` | gate of a `pmos_rvt` mirror, source at `vdd`, that carries the same current per fin at a 0.3 V drain |
| `vcm_clk` | gate voltage of a diode-connected `nmos_rvt` at half the mirror density, the latch clock common mode (0.40 V at tt, 0.37 to 0.42 V over the corners) |
| `vcm_in` | pad and CTLE input common mode, 0.714 `vdd` (0.495 V at tt) |
| `vref_cm` | ladder centre, `vdd` less an I R replica of two fins of the reference density through 12.5 kohm x `res_scale` (about 0.45 V at tt), near the CTLE output common mode |

The mirror current is 0.63 of an `nmos_lvt` diode's gate voltage over a resistor. It holds over supply (3.5 % a side at tt) and temperature and sits at 0.84 to 0.95 of the `nmos_rvt` peak-fT density at every corner, which moves with process from 9.6 to 12.9 uA per fin. Every I R drop in the slice is a fixed fraction of that gate voltage, so it holds to a few percent over the corners.

The levels and densities are from the bias bench (`benches/bias.sp`, transistors) at the five corners on the commit that set them; the bench also finds the peak-fT density at each corner.

## Clocking

UI is 125 ps. Bench phase k lags phase 0 by k x 125 ps at 2 GHz. Symbol n goes to sub-ADC n mod 4.

- Clock buffer k takes phase k and drives: T/H k (`cmos`/`cmosb`, track while high), the latches of sub-ADC k-1 (`lckp`/`lckn`), the retiming latches in the `cml2cmos` of sub-ADC k-1 (`cmos`/`cmosb`), and `cap<k>` (its own `cmos`).
- `lckp` and `cmos` are in phase with phase k. `lckp`/`lckn` sit at `vcm_clk` with at least 300 mVpp a side, the low level below the RVT threshold.
- T/H k samples on the falling edge of phase k (t_k). Sub-ADC k latches at t_s = t_k + 125 ps, on the falling edge of phase k+1.
- Master latch: `ckp = lckp(k+1)`, tracks while phase k+1 is high. Slave latch: `ckp = lckn(k+1)`, tracks while it is low.
- Retiming latch in `cml2cmos`: `ck = cmos(k+1)`, transparent while high, so each decision stands from t_s + 400 ps at the latest to t_s + 750 ps.
- `cap<k>` rises at t_s + 625 ps. The lane samples `d<k>_<j>` 50 ps after that edge.

Bench phases are two differential pairs (`ckip ckin` for phases 0 and 2, `ckqp ckqn` for phases 1 and 3), each side a 0.25 V to 0.65 V square wave with 25 ps edges behind 50 ohm.

## Leaf cells

| Cell | Ports | Notes |
|---|---|---|
| rx_term | `padp padn tapp tapn vcm_in vdd vss` | pad and ESD 200 fF a side, 2 x 50 ohm to a decoupled centre tap at `vcm_in`; `tapp`/`tapn` are taps on the termination that feed the CTLE with an attenuated copy of the pad signal, flat to well beyond 4 GHz |
| ctle | `inp inn outp outn vbn vdd vss` | output common mode about 0.45 V (the replica level of `vref_cm`), 1 dB compression at 900 mVppd or more at the pads at ss_cold; 20 kohm between `inp` and `inn`, the common-mode sense that gates the degeneration's triode device |
| clkbuf | `ckp ckn lckp lckn cmos cmosb vcm_clk vbn vdd vss` | a CML stage (375 ohm loads, 1.2 mA) drives `lckp`/`lckn` through 100 fF, and 40 kohm bias them at `vcm_clk`; `cmos`/`cmosb` come from two inverters behind 40 fF on the phase. Each coupling capacitor carries 10 % of its value as bottom plate on its driving side and 2 % as top plate on its driven side. Latch clock 338 to 396 mVpp a side, its crossing (+0.2 to -0.2 V differential) 11.8 to 14.8 ps long, the CMOS edge 8.8 to 15.8 ps behind it, 1.17 to 1.47 mA (clock buffer bench at the five corners, commit 2256e49) |
| track_hold | `inp inn ck ckb outp outn vdd vss` | transmission gate onto a hold capacitor a side, tracks while `ck` is high |
| ladder | `code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd vss` | `rp<j> - rn<j> = (j-3) LSB`, LSB = FS/8, FS about (code+1) x 12.5 mVppd, so 400 mVppd at code 31; FS/(code+1) must stay within 2 % of its mean over codes 8 to 63 at each corner (at most 0.75 % over the corners in the ladder bench, 0.50 % at ss_hot in the model bench) |
| preamp | `inp inn refp refn outp outn ck_track ckb_track ck_latch ckb_latch vbn vdd vss` | one NMOS input pair whose gates sit behind 20 fF coupling capacitors on the hold nodes. While `ck_track` (phase k, its T/H's CMOS clock) and `ck_latch` (phase k+1) are both low, the hold nodes are shorted and each gate is tied to its crossed tap; after that each gate carries k (inp - inn) less its reference, k = 0.820 to 0.869 over the corners. Outputs `k (inp-inn) - (refp-refn)` times 4.0 (ss_hot) to 6.6 (ff_cold), output common mode 0.26 to 0.31 V below `vdd`, about 0.41 V at ss_cold. k and the gain are from the sub-ADC bench at the five corners on commit a1a1276 (transistors). Parameter `dvt_in=0` is the threshold offset (`delvtrand`) of the pair's inp-side device, and the held threshold moves by `-dvt_in / k`. The hold nodes' load was 3.7 to 4.3 fF a side with the former 12-fin slvt pair and is larger with the 24-fin lvt pair; it was not measured again |
| cml_master | `dp dn ckp ckn qp qn vdd vss` | no tail; RVT track clock device and LVT hold clock device (12 fins each), SLVT data pair (32 fins) for the preamp's low output common mode, LVT regeneration pair (20 fins); tracks while `ckp` is high; at least 100 mV across the track clock device at ss, -40 C |
| cml_latch | `dp dn ckp ckn qp qn vdd vss` | the slave: no tail; RVT track clock device and LVT hold clock device (12 fins each), LVT data pair (8 fins) and regeneration pair (20 fins); tracks while `ckp` is high; I R at least 0.3 V a side in hold at the fast corners; holds its decision while the master reopens on an opposite full-scale input |
| cml2cmos | `inp inn ck ckb out vbn vdd vss` | `out` high when `inp > inn`, then a CMOS latch transparent while `ck` is high |
| bias | `vbn vbp vcm_clk vcm_in vref_cm vdd vss` | with start-up |

The first preamp (`preamp_pairs`, two pairs at equal transconductance, parameters `dvt_in dvt_ref`) and the differential-difference prototype (`preamp_dd`) left the library with their record benches once the sub-ADC bench signed the DNL row. Both last stood at commit 773e994.

## Parents

- `comparator`: `inp inn refp refn lckp lckn ck ckb ck_track ckb_track out vbn vdd vss`, parameter `dvt_in`. Preamp, master latch, slave latch, converter. `ck`/`ckb` are phase k+1's CMOS clock and `ck_track`/`ckb_track` phase k's, on which its T/H tracks. `out` high when `k (inp - inn) > refp - refn`. Its input is held from t_s - 125 ps to t_s + 125 ps only, after which the T/H tracks the next symbol while the slave holds. `out` is valid at a CMOS level from t_s + 400 ps at the latest to t_s + 750 ps for 2 mV beyond the threshold.
- `subadc`: one T/H output pair against the seven ladder pairs, outputs `d0..d6` for thresholds -3..3 LSB; the latch phase's clocks, then the T/H's CMOS clock pair for the preamps' reset.
- `slice`: `rxp rxn ckip ckin ckqp ckqn code0..code5` and the outputs `d<k>_<j>`, `cap0..cap3`, `vdd vss`.
