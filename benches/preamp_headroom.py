#!/usr/bin/env python3
"""DC headroom of a reference pair on the shared ladder: taps, pair source and PMOS gate drive."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import thresholds  # noqa: E402
from vibrad import spice  # noqa: E402

CODES = (31, 49, 63)
SIDE_CURRENT = 31e-6       # one device of a preamp pair at balance
PMOS_VSD = 0.1             # folded into loads near 0.5 V, under a tail near vdd


def ladder_deck(header, cells, code, vdd):
    sources = thresholds.code_sources(code, vdd)
    return f"""* reference headroom at code {code}
{header}
{cells}
Vdd vdd 0 {vdd}
Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias
{sources}
Xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd 0 ladder

* PAIRS ON THE END TAPS
Xlow rp0 rp0 rp0 rp0 outpl outnl vbn vdd 0 preamp_pairs
Xhigh rn0 rn0 rn0 rn0 outph outnh vbn vdd 0 preamp_pairs

.options rshunt=1e9
.control
op
echo "tap {code} $&v(vref_cm) $&v(xladder.tp3) $&v(xladder.tm3) $&v(xlow.sp) $&v(xhigh.sp)"
.endc
.end
"""


def device_deck(header, cells, vdd):
    return f"""* pair current against gate level, and PMOS gate drive
{header}
{cells}
Vdd vdd 0 {vdd}
Vsupply vdd vddp 0
Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias
Vgate gate 0 0.45
Xpair gate gate gate gate outp outn vbn vddp 0 preamp_pairs

* PMOS PAIR DEVICE
Vsource psource 0 {vdd}
Vdrain pdrain 0 {vdd - PMOS_VSD}
Vpgate pgate 0 {vdd}
Np pdrain pgate psource psource pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7

.options rshunt=1e9
.control
dc Vgate 0.45 0.15 -1m
let supply = i(Vsupply)
let nominal = supply[0]
let short5 = supply - 0.95 * nominal
let short10 = supply - 0.90 * nominal
meas dc gate95 when short5=0 cross=1
meas dc gate90 when short10=0 cross=1
echo "pair $&nominal $&gate95 $&gate90"
dc Vpgate {vdd} 0 -1m
let drain = i(Vdrain) - {SIDE_CURRENT}
meas dc pgate31 when drain=0 cross=1
echo "pmos $&pgate31"
.endc
.end
"""


def parse(log):
    """Taps per code (centre, top, bottom, pair sources at both ends) and the device figures."""
    taps, pair, pmos = {}, None, None
    widths = {"tap": 7, "pair": 4, "pmos": 2}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in widths:
            continue
        try:
            if len(words) != widths[words[0]]:
                raise ValueError(f"{len(words)} fields")
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise spice.SpiceError(f"garbled {words[0]} row '{line}': {error}")
        if words[0] == "tap":
            taps[int(values[0])] = tuple(values[1:])
        elif words[0] == "pair":
            pair = tuple(values)
        else:
            pmos = values[0]
    return taps, pair, pmos


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim")
    vdd = next(float(line.replace("=", " ").split()[2]) for line in header.splitlines()
               if line.replace("=", " ").split()[:2] == [".param", "vdd"])

    log = "\n".join(spice.run(ladder_deck(header, cells, code, vdd), folder, f"ladder_{code}")
                    for code in CODES)
    log += "\n" + spice.run(device_deck(header, cells, vdd), folder, "devices")
    taps, pair, pmos = parse(log)
    if sorted(taps) != sorted(CODES) or pair is None or pmos is None:
        raise spice.SpiceError("the logs lack a tap row, the pair row or the PMOS row")

    for code, (centre, top, bottom, low_source, high_source) in sorted(taps.items()):
        print(f"centre_{code}_mv = {centre * 1e3:.1f}")
        print(f"top_tap_{code}_mv = {top * 1e3:.1f}")
        print(f"bottom_tap_{code}_mv = {bottom * 1e3:.1f}")
        print(f"source_headroom_{code}_mv = {(vdd - top) * 1e3:.1f}")
        print(f"bottom_pair_tail_{code}_mv = {low_source * 1e3:.1f}")
        print(f"top_pair_tail_{code}_mv = {high_source * 1e3:.1f}")
    nominal, gate95, gate90 = pair
    print(f"pair_supply_ua = {nominal * 1e6:.1f}")
    print(f"pair_gate_95pct_mv = {gate95 * 1e3:.1f}")
    print(f"pair_gate_90pct_mv = {gate90 * 1e3:.1f}")
    print(f"pmos_vsg_31ua_mv = {(vdd - pmos) * 1e3:.1f}")


if __name__ == "__main__":
    main()
