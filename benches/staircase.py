"""Clocked thresholds of the 28 comparators: a staircase of held levels through the slice's front half.

The preamp samples its reference onto its gates, so a threshold exists only while the clocks run.
A staircase of differential levels is added in series with the CTLE's outputs (the CTLE sits at its
operating point and sets the common mode and source impedance). Four T/Hs behind their clock buffers
and four sub-ADCs on the shared ladder and the bias cell run as in the slice. Each preamp's output is
read just before its master latches, and each threshold lies between the two held levels around the
output's zero. The decisions that the capture flops would take are checked against those thresholds.
The model and the sub-ADC bench build their decks here.
"""

import numpy as np

from vibrad import measure, mismatch, spice

UI = 125e-12
PERIOD = 4 * UI
LEAD_IN = 1                # periods at the first level, not read, so that the T/H settles from zero
SETTLE_BEFORE = 25e-12     # preamp output read this long before the latch edge, because the master's
                           # regeneration moves it in the last 20 ps
TAIL = 6 * UI              # after the last level's sample, for the capture of sub-ADC 3's decision
OVERDRIVE = 2e-3           # a decision nearer its threshold than this is not counted wrong
LATCH_TO_CAPTURE = 625e-12 # comparator sampling edge to the rising edge of cap<k> that captures it
READ_AFTER_CAPTURE = 50e-12


# STIMULUS

def stimulus_points(levels, phase0, quiet):
    """Held level of each period, stepping after T/H 3 samples so that all four T/Hs see it.

    `phase0` is the first falling crossing of bench phase 0, where T/H 0 samples. The staircase
    starts after `quiet` periods at zero input.
    """
    step_time = phase0 + PERIOD - UI / 2
    points = [(0.0, 0.0)]
    previous = 0.0
    for n, value in enumerate(levels):
        edge = step_time + (quiet + LEAD_IN * (n > 0) + n - 1) * PERIOD
        points += [(edge - 10e-12, previous), (edge + 10e-12, value)]
        previous = value
    return points


def separate_points(levels, k, phase0, quiet):
    """Held level of each period for T/H k alone, stepping halfway through its reset, after its
    comparators latch and before it returns to track, so that it tracks one level from its start."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for n, value in enumerate(levels):
        edge = phase0 + k * UI + (quiet + LEAD_IN * (n > 0) + n) * PERIOD - 2.5 * UI
        points += [(edge - 10e-12, previous), (edge + 10e-12, value)]
        previous = value
    return points


def first_read(phase0, quiet):
    """Time after which T/H samples are on the staircase's levels."""
    return phase0 + (quiet + LEAD_IN) * PERIOD - UI / 2


def stop_time(phase0, quiet, count):
    return phase0 + (quiet + LEAD_IN + count) * PERIOD + TAIL


# DECK

def watched(k):
    """Node names saved for sub-ADC k and its comparators."""
    names = [f"v(hp{k})", f"v(hn{k})", f"v(cap{k})", f"v(lckp{k})", f"v(lckn{k})"]
    names += [f"v(d{k}_{j})" for j in range(mismatch.THRESHOLDS)]
    for j in range(mismatch.THRESHOLDS):
        comparator = f"xadc{k}.xc{j}"
        names += [f"v({comparator}.pre_p)", f"v({comparator}.pre_n)",
                  f"v({comparator}.xpreamp.gate_p)", f"v({comparator}.xpreamp.gate_n)"]
    return names


def saved_nodes(separate=False):
    names = []
    for k in range(mismatch.SUBADCS):
        names += watched(k)
    names += [f"v(rp{j})" for j in range(mismatch.THRESHOLDS)]
    names += [f"v(rn{j})" for j in range(mismatch.THRESHOLDS)]
    if separate:
        return names + ["v(ctp)", "v(ctn)"] + [f"v(th{side}{k})" for k in range(mismatch.SUBADCS) for side in "pn"]
    return names + ["v(ctp)", "v(ctn)", "v(thp)", "v(thn)"]


def gate_states(prefix, taps):
    """.ic lines that hold every preamp's gates at their crossed taps, and each master and slave
    decided, while the operating point is found.

    With the clocks at their start levels the gate switches are off, and the gates would float
    down to the shunt's level. With AC-coupled clocks every latch sits at the crossing, half on
    and bistable. `prefix` names the instance that holds the sub-ADCs ("" or "xslice."), and
    `taps` maps rp<j> and rn<j> to their levels at the run's code.
    """
    lines = []
    for k in range(mismatch.SUBADCS):
        for j in range(mismatch.THRESHOLDS):
            preamp = f"{prefix}xadc{k}.xc{j}.xpreamp"
            lines.append(f".ic v({preamp}.gate_p)={taps[f'rn{j}']:.5f} v({preamp}.gate_n)={taps[f'rp{j}']:.5f}")
    return lines


def latch_states(prefix, vdd, swing=0.3):
    lines = []
    for k in range(mismatch.SUBADCS):
        for j in range(mismatch.THRESHOLDS):
            for latch in ("master", "slave"):
                node = f"{prefix}xadc{k}.xc{j}.{latch}"
                lines.append(f".ic v({node}_p)={vdd:.4f} v({node}_n)={vdd - swing:.4f}")
    return lines


def deck_body(vdd, clocks, codes, offsets, levels, taps, phase0, quiet, table, max_step="2p", nodesets=()):
    """Everything of the staircase deck below the corner's header, cells and parents.

    `clocks` and `codes` are the bench phases and the ladder's code sources as the lane makes
    them, and `offsets` the draw, [sub-ADC][threshold][pair]. Levels given [sub-ADC][period] drive
    each T/H from a source of its own (`separate_points`), so that each sub-ADC takes its own levels.
    `nodesets` are lines added ahead of the analysis, for a second attempt at a failed run.
    """
    separate = np.ndim(levels) == 2
    stop = stop_time(phase0, quiet, np.shape(levels)[-1])
    ports = " ".join(f"rp{j} rn{j}" for j in range(mismatch.THRESHOLDS))
    lines = [f"vsup vdd 0 {vdd}",
             "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
             clocks,
             "xck0 ckip ckin lckp0 lckn0 cap0 cmosb0 vcm_clk vbn vdd 0 clkbuf",
             "xck1 ckqp ckqn lckp1 lckn1 cap1 cmosb1 vcm_clk vbn vdd 0 clkbuf",
             "xck2 ckin ckip lckp2 lckn2 cap2 cmosb2 vcm_clk vbn vdd 0 clkbuf",
             "xck3 ckqn ckqp lckp3 lckn3 cap3 cmosb3 vcm_clk vbn vdd 0 clkbuf",
             "",
             "* HELD LEVELS",
             "* The CTLE sits at its operating point and sets the source impedance, and the levels are",
             "* added in series with its outputs.",
             "xctle vcm_in vcm_in ctp ctn vbn vdd 0 ctle"]
    if separate:
        for k in range(mismatch.SUBADCS):
            lines += stimulus_sources(separate_points(levels[k], k, phase0, quiet), str(k))
            lines.append(f"xth{k} thp{k} thn{k} cap{k} cmosb{k} hp{k} hn{k} vdd 0 track_hold")
    else:
        lines += stimulus_sources(stimulus_points(levels, phase0, quiet))
        lines += [f"xth{k} thp thn cap{k} cmosb{k} hp{k} hn{k} vdd 0 track_hold" for k in range(mismatch.SUBADCS)]
    lines += ["", codes, f"xladder code0 code1 code2 code3 code4 code5 {ports} vref_cm vbn vbp vdd 0 ladder", ""]
    for k in range(mismatch.SUBADCS):
        latch = (k + 1) % mismatch.SUBADCS
        outputs = " ".join(f"d{k}_{j}" for j in range(mismatch.THRESHOLDS))
        params = " ".join(f"dvt_in{j}={offsets[k, j, 0]:.6g}" for j in range(mismatch.THRESHOLDS))
        lines.append(f"xadc{k} hp{k} hn{k} {ports} lckp{latch} lckn{latch} cap{latch} cmosb{latch} "
                     f"cap{k} cmosb{k} {outputs} vbn vdd 0 subadc {params}")
        lines += [f"cd{k}_{j} d{k}_{j} 0 1f" for j in range(mismatch.THRESHOLDS)]
        lines.append(f"ccap{k} cap{k} 0 2f")
    lines += [""] + gate_states("", taps) + latch_states("", vdd) + list(nodesets)
    lines += [".options klu rshunt=1e9", f".tran {max_step} {stop:.5e}",
              *spice.table_control(table, saved_nodes(separate))]
    return "\n".join(lines)


def stimulus_sources(points, suffix=""):
    positive = " ".join(f"{t:.5e} {v / 2:.6f}" for t, v in points)
    negative = " ".join(f"{t:.5e} {-v / 2:.6f}" for t, v in points)
    return [f"vstimp{suffix} thp{suffix} ctp pwl({positive})", f"vstimn{suffix} thn{suffix} ctn pwl({negative})"]


# INSTANTS

def instants(t, data, k, vdd, first):
    """Per sample of sub-ADC k: start and end of the reset ahead of it, sampling edge, latch edge.

    The reset of sub-ADC k runs from the fall of the latch phase's CMOS clock to the next rise of
    the T/H's own clock, which starts the track for the sample.
    """
    latch = (k + 1) % mismatch.SUBADCS
    half = vdd / 2
    track = data[f"v(cap{k})"]
    clock = data[f"v(lckp{latch})"] - data[f"v(lckn{latch})"]
    samples = measure.crossings(t, track, half, rising=False)
    ends = measure.crossings(t, track, half, rising=True)
    starts = measure.crossings(t, data[f"v(cap{latch})"], half, rising=False)
    edges = measure.crossings(t, clock, 0.0, rising=False)
    found = []
    for sample in samples[samples > first]:
        end = ends[(ends < sample) & (ends > sample - PERIOD)]
        if not len(end):
            continue
        start = starts[(starts < end[-1]) & (starts > end[-1] - 2 * UI)]
        edge = edges[(edges > sample) & (edges < sample + 2 * UI)]
        if not (len(start) and len(edge)) or edge[0] + SETTLE_BEFORE > t[-1]:
            continue
        found.append((start[-1], end[-1], sample, edge[0]))
    return np.array(found)


# THRESHOLDS

def trip(held, output):
    """Held level where the output crosses zero upwards, and the slope there, by interpolation
    between the two levels around it."""
    held = np.asarray(held, dtype=float)
    output = np.asarray(output, dtype=float)
    if held.shape != output.shape or len(held) < 2:
        raise ValueError("held levels and outputs do not match")
    order = np.argsort(held)
    x, y = held[order], output[order]
    rises = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    falls = np.flatnonzero((y[:-1] >= 0) & (y[1:] < 0))
    if len(rises) != 1 or len(falls):
        raise ValueError(f"output crosses zero {len(rises)} times upwards and {len(falls)} downwards")
    i = rises[0]
    slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
    return x[i] - y[i] / slope, slope


def captured_bits(t, data, k, vdd, edges):
    """Decisions of sub-ADC k's comparators as the lane captures them, [sample][threshold].

    Each output d<k>_<j> is read 50 ps after the rising edge of cap<k> that follows the latch
    edge by 625 ps, as the capture flops take it.
    """
    rises = measure.crossings(t, data[f"v(cap{k})"], vdd / 2, rising=True)
    captures = []
    for edge in edges:
        near = rises[np.abs(rises - edge - LATCH_TO_CAPTURE) < UI]
        if len(near) != 1 or near[0] + READ_AFTER_CAPTURE > t[-1]:
            raise spice.SpiceError(f"sub-ADC {k} has no capture edge in the run for its latch edge at {edge:g} s")
        captures.append(near[0] + READ_AFTER_CAPTURE)
    return np.column_stack([measure.sample(t, data[f"v(d{k}_{j})"], captures) > vdd / 2
                            for j in range(mismatch.THRESHOLDS)])


def sub_adc_thresholds(t, data, k, vdd, first, count):
    """Held levels at the latch edges, and each comparator's threshold and gain, of sub-ADC k on a
    staircase of `count` levels, with the captured decisions that disagree with them."""
    found = instants(t, data, k, vdd, first)
    found = found[found[:, 2] < first + count * PERIOD]
    if len(found) != count:
        raise spice.SpiceError(f"sub-ADC {k} has {len(found)} samples on the staircase, expected {count}")
    edges = found[:, 3]
    held = measure.sample(t, data[f"v(hp{k})"] - data[f"v(hn{k})"], edges)
    result = {"instants": found, "held": held, "thresholds": [], "gains": [], "outputs": []}
    for j in range(mismatch.THRESHOLDS):
        comparator = f"xadc{k}.xc{j}"
        output = measure.sample(t, data[f"v({comparator}.pre_p)"] - data[f"v({comparator}.pre_n)"], edges)
        try:
            threshold, gain = trip(held, output)
        except ValueError as error:
            raise spice.SpiceError(f"comparator {k}.{j}: {error}")
        result["thresholds"].append(threshold)
        result["gains"].append(gain)
        result["outputs"].append(output)

    # captured decisions against the held level and each threshold
    bits = captured_bits(t, data, k, vdd, edges)
    thresholds = np.tile(result["thresholds"], (count, 1))
    result["decisions"] = bits
    result["decided"] = int(np.count_nonzero(np.abs(held[:, None] - thresholds) > OVERDRIVE))
    result["wrong"] = measure.decision_errors(held, bits, thresholds, OVERDRIVE)
    return result
