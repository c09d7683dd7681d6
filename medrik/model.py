# ----------------------------------------------------------------------------
# medrik/model.py   channel model against the transistor chain
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from medrik import deck, fit, measure, post
from medrik.measure import MeasureError

MODEL = deck.ROOT / "model" / "medrik_channel.sp"
OSDI = deck.ROOT / "build" / "model" / "medrik_channel.osdi"
VERILOG_A = deck.ROOT / "model" / "medrik_channel.va"
STEPS = (0.2, 0.6, 1.1, 1.6)          # V on the 50 fF injection capacitor
PARAMETERS = ("rf", "crf", "cf", "ccl", "tcl", "a0", "fa", "fb", "cin", "vin0",
              "g2", "tz", "tp", "c1", "c2", "b1", "b2", "tx",
              "g3", "r3", "t3", "t3o", "t3z", "t3p", "vcm", "vlim3",
              "g4", "t4", "lsb", "lcal", "gth", "rhys", "kpa", "k2", "k3")
COUPLING = 470e-12                    # F, the tube's coupling capacitor (benches/tube.inc)
PROBES = ("t", "in", "xdut.pa", "xdut.pd", "xdut.xcore.d3inp", "xdut.xcore.d3inn",
          "xdut.d3p", "xdut.d3n", "xdut.d4p", "xdut.d4n")
# fitted bands, Hz: the pulse's spectrum lies within them
BAND_PREAMP = (1e5, 6e7)
BAND_DA2 = (1e4, 6e7)
BAND_DA3 = (1e4, 1e8)
BAND_DA4 = (1e4, 1e8)
FIT_LIMIT = 0.05                      # largest relative error a block's fit may leave in its band
THRESHOLD = 0.11                      # V, THP - THN of the pulse bench (10 fC)
WORD_NODES = ("t5a", "t4a", "t3a", "cala")  # level shifters' outputs of the bits the operating points set
HYSTERESIS_CURRENT = 2e-6             # A into IHYS for the hysteresis
LARGE_CHARGES = (10e-15, 80e-15)      # C, the two current pulses into the tube node for the gain against amplitude
LARGE_PROBES = ("xdut.pa", "xdut.pd", "xdut.xcore.d3inp", "xdut.xcore.d3inn", "xdut.d3p", "xdut.d3n")
HYSTERESIS_SPAN = 0.06                # V, half the differential ramp at the comparator


def pulse_body(channel):
    """benches/pulse.sp's circuit without its control, the given channel text pasted in."""
    body = deck.bench_body("pulse").replace(deck.channel_without_includes(), channel)
    return re.sub(r"(?is)^\.control.*?^\.endc\s*$", "", body, flags=re.M)


def tube_for_model(folder):
    """benches/tube.inc without the node sets on transistor nodes, written into folder."""
    tube = (deck.ROOT / "benches" / "tube.inc").read_text()
    tube = "\n".join(line for line in tube.split("\n") if not re.match(r"(?i)\s*\.(nodeset|param calon)", line))
    path = folder / "tube_model.inc"
    path.write_text(tube)
    return path


def write_model(folder, parameters, name="channel_model.sp"):
    """The channel subcircuit around the Verilog-A model, its .model card carrying parameters."""
    card = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    text = MODEL.read_text().replace(".model medrik_va medrik_channel", f".model medrik_va medrik_channel {card}")
    if card and card not in text:
        raise MeasureError(f"{MODEL}: no .model line for the parameters")
    path = folder / name
    path.write_text(text)
    return path


def blocks_control(vdd, vddd):
    """AC run with the block probes, then operating points at codes 16 and 48, at zero threshold, and with CAL."""
    names = " ".join(f"v({probe})" for probe in PROBES)
    lines = ["op"]
    lines += [f"echo {name} = $&v({probe}) >> blocks_op.txt" for name, probe in
              (("vin0", "in"), ("d3p", "xdut.d3p"), ("d3n", "xdut.d3n"), ("d4p", "xdut.d4p"), ("d4n", "xdut.d4n"))]
    lines += ["ac dec 20 10k 1g", "set wr_vecnames", "set wr_singlescale", f"wrdata blocks_ac.txt {names}"]
    # At zero threshold and code 32 the comparator would sit at its trip point,
    # where the operating point converges by chance: the threshold points take
    # code 24, eight steps below it, where COMP is low as the deck's nodeset has it.
    for label, t5, t4, t3, cal, threshold in (("code48", vddd, vddd, 0, 0, THRESHOLD),
                                              ("code16", 0, vddd, 0, 0, THRESHOLD),
                                              ("thr", 0, vddd, vddd, 0, THRESHOLD),
                                              ("zero", 0, vddd, vddd, 0, 0),
                                              ("cal", 0, vddd, vddd, vddd, 0)):
        lines += [f"alter vt5 dc = {t5}", f"alter vt4 dc = {t4}", f"alter vt3 dc = {t3}", f"alter vcal dc = {cal}",
                  f"alter vthp dc = {vdd / 2 + threshold / 2}", f"alter vthn dc = {vdd / 2 - threshold / 2}", "op",
                  "let d4 = v(xdut.d4p) - v(xdut.d4n)", f"echo {label}_d4 = $&d4 >> blocks_op.txt"]
        lines += [f"echo {label}_{node} = $&v(xdut.{node}) >> blocks_op.txt" for node in WORD_NODES]
    return lines


def probed_body(source):
    """The pulse bench's circuit with every node kept, and the given source on the tube node."""
    body = re.sub(r"(?im)^\.save\b.*$", "", pulse_body(deck.channel_without_includes()))
    return f"{body}\n{source}\n"


def large_control():
    """Transients of a small and a large current pulse into the tube node, 2 ns wide, electrons as on the pulse bench.

    The pulse bench's own injection step is held at zero; the deck's current
    source Ilarge carries the charge.
    """
    lines = ["alter @vinj[pwl] = [ 0 0 100n 0 102n 0 ]", "op"]
    for index, charge in enumerate(LARGE_CHARGES, start=1):
        top = charge / 1e-9                # triangle of 2 ns: charge = top x 1 ns
        lines += [f"alter @ilarge[pwl] = [ 0 0 100n 0 101n {-top} 102n 0 ]", "tran 0.1n 300n 0 0.5n",
                  "set wr_vecnames", "set wr_singlescale",
                  f"wrdata large{index}.txt {' '.join(f'v({probe})' for probe in LARGE_PROBES)}"]
    return lines


def large_peaks(path):
    """Signed peaks from the pre-pulse baseline: preamp (pa - pd), DA3's input and DA3's output."""
    table = measure.read_table(path, ["time"] + [f"v({probe})" for probe in LARGE_PROBES])
    t = table["time"]

    def peak(p, n):
        return measure.tail_excursion(t, table[f"v({p})"] - table[f"v({n})"], (40e-9, 95e-9), 100e-9, 300e-9)

    return (peak("xdut.pa", "xdut.pd"), peak("xdut.xcore.d3inp", "xdut.xcore.d3inn"),
            peak("xdut.d3p", "xdut.d3n"))


def amplitude_terms(small, large):
    """kpa, k2, k3 from the (pa, d3in, d3) peaks of the small and the large pulse."""
    q1, q2 = LARGE_CHARGES
    return {"kpa": fit.expansion(q1, small[0], q2, large[0]),
            "k2": fit.expansion(small[0], small[1], large[0], large[1]),
            "k3": fit.expansion(small[1], small[2], large[1], large[2])}


def comparator_deck(vdd, vddd, level):
    """The comparator alone, its inputs ramped through 1 kohm around DA4's output level."""
    a = HYSTERESIS_SPAN / 2
    ramp_p = f"pwl(0 {level - a} 0.2u {level - a} 2.2u {level + a} 2.4u {level + a} 4.4u {level - a})"
    ramp_n = f"pwl(0 {level + a} 0.2u {level + a} 2.2u {level - a} 2.4u {level - a} 4.4u {level + a})"
    body = f"""
* comparator alone: supplies, inputs through 1 kohm, CAL low, 2 uA of hysteresis
Vdda   VDDA 0 {vdd}
Vddd   VDDD 0 {vddd}
Vinp   SP   0 {ramp_p}
Vinn   SN   0 {ramp_n}
Rinp   SP   INP 1k
Rinn   SN   INN 1k
Vcalb  CALB 0 {vdd}
Iihys  VDDD IHYS {HYSTERESIS_CURRENT}
Ccomp  COMP 0 5f
xdisc  INP INN IHYS CALB COMP VDDA VDDD 0 disc
.options method=gear reltol=1e-4
"""
    control = ["tran 2n 4.4u 0 2n", "let diff = v(inp) - v(inn)", "let comp = v(comp)",
               "set wr_vecnames", "set wr_singlescale", "wrdata comparator.txt diff comp"]
    return body, control


def comparator_width(table, vddd):
    """Distance between the rising trip on the up ramp and the falling trip on the down ramp, V."""
    t, diff, comp = table["time"], table["diff"], table["comp"]
    up = [time for time, rising in measure.crossings(t, comp, vddd / 2, 0.2e-6, 2.2e-6) if rising]
    down = [time for time, rising in measure.crossings(t, comp, vddd / 2, 2.4e-6, 4.4e-6) if not rising]
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"comparator trips: {len(up)} on the up ramp, {len(down)} on the down ramp, not one each")
    return float(np.interp(up[0], t, diff) - np.interp(down[0], t, diff))


def read_ac(path):
    """Complex block probes from the AC run: (frequency, dict of complex arrays by probe).

    wrdata writes the frequency once, then the real and imaginary part of each
    vector under the vector's name twice.
    """
    measure.read_table(path)                      # numbers, finite, frequency rising
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    names = lines[0].lower().split()
    expected = ["frequency"] + [name for probe in PROBES for name in (f"v({probe})",) * 2]
    if names != expected:
        raise MeasureError(f"{path}: columns {names}, expected {expected}")
    raw = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    values = {probe: raw[:, 1 + 2 * i] + 1j * raw[:, 2 + 2 * i] for i, probe in enumerate(PROBES)}
    return raw[:, 0], values


def block_fit(frequency, v, ops, width, vdd, terms):
    """The model's parameters and each block's largest relative fit error from the block data."""
    s = 2j * np.pi * frequency

    def band(limits):
        keep = (frequency >= limits[0]) & (frequency <= limits[1])
        if keep.sum() < 10:
            raise MeasureError(f"fewer than ten AC points in {limits}")
        return keep

    p, errors = {}, {}
    current = s * COUPLING * (v["t"] - v["in"])
    k = band(BAND_PREAMP)
    p.update(fit.preamp(frequency[k], current[k], v["in"][k], v["xdut.pa"][k]))
    zt, zin = fit.preamp_impedances(s[k], p)
    errors["preamp"] = max(fit.relative_error(zt, (v["xdut.pa"] / current)[k]),
                           fit.relative_error(zin, (v["in"] / current)[k]))
    d3in = v["xdut.xcore.d3inp"] - v["xdut.xcore.d3inn"]
    d3 = v["xdut.d3p"] - v["xdut.d3n"]
    d4 = v["xdut.d4p"] - v["xdut.d4n"]
    for name, limits, function, response, h in (
            ("da2", BAND_DA2, fit.pole_zero, fit.pole_zero_response, d3in / (v["xdut.pa"] - v["xdut.pd"])),
            ("da3", BAND_DA3, fit.shaper, fit.shaper_response, d3 / d3in),
            ("da4", BAND_DA4, fit.single_pole, fit.single_pole_response, d4 / d3)):
        k = band(limits)
        found = function(frequency[k], h[k])
        errors[name] = fit.relative_error(response(s[k], found), h[k])
        p.update(found)
    for name, error in errors.items():
        if error > FIT_LIMIT:
            raise MeasureError(f"the {name} fit leaves {100 * error:.1f}% in its band, more than {100 * FIT_LIMIT:g}%")
    # operating points
    p["vin0"] = ops["vin0"]
    p["vcm"] = 0.5 * (ops["d3p"] + ops["d3n"])
    p["vlim3"] = 2 * (vdd - p["vcm"])
    for label, word in (("code48", (1, 1, 0, 0)), ("code16", (0, 1, 0, 0)), ("thr", (0, 1, 1, 0)),
                        ("zero", (0, 1, 1, 0)), ("cal", (0, 1, 1, 1))):
        held = tuple(int(ops[f"{label}_{node}"] > vdd / 2) for node in WORD_NODES)
        if held != word:
            raise MeasureError(f"the level shifters hold {held}, not {word}, at the {label} operating point")
    p["lsb"] = (ops["code48_d4"] - ops["code16_d4"]) / (32 * p["g4"])
    if p["lsb"] == 0:
        raise MeasureError("the trim code does not move DA4's output")
    # CAL opens the threshold pins and clamps both threshold gates to VCM
    p["lcal"] = (ops["cal_d4"] - ops["zero_d4"]) / p["g4"]
    p["gth"] = -(ops["thr_d4"] - ops["zero_d4"]) / (THRESHOLD * p["g4"])
    p["rhys"] = fit.hysteresis(width, p["g4"], HYSTERESIS_CURRENT)
    p.update(terms)
    return p, errors


def fit_blocks(folder, header, netlist):
    """Block decks at this corner, then the fit: (parameters, fit errors by block)."""
    vdd, vddd = deck.parameter(header, "vdd"), deck.parameter(header, "vddd")
    (folder / "blocks_op.txt").unlink(missing_ok=True)
    blocks = folder / "blocks.sp"
    blocks.write_text(deck.compose("model bench, block transfers of the transistor channel", header, netlist,
                                   probed_body("Iac 0 T dc 0 ac 1"), blocks_control(vdd, vddd)))
    deck.run_ngspice(folder, blocks, "blocks")
    ops = post.read_scalars(folder / "blocks_op.txt")
    level = 0.5 * (ops["d4p"] + ops["d4n"])
    body, control = comparator_deck(vdd, vddd, level)
    comparator = folder / "comparator.sp"
    comparator.write_text(deck.compose("model bench, comparator hysteresis", header, netlist, body, control))
    deck.run_ngspice(folder, comparator, "comparator")
    width = comparator_width(measure.read_table(folder / "comparator.txt", ["time", "diff", "comp"]), vddd)
    large = folder / "large.sp"
    large.write_text(deck.compose("model bench, block gains against amplitude", header, netlist,
                                  probed_body("Ilarge 0 T pwl(0 0 100n 0 101n 0 102n 0)"), large_control()))
    deck.run_ngspice(folder, large, "large")
    terms = amplitude_terms(large_peaks(folder / "large1.txt"), large_peaks(folder / "large2.txt"))
    frequency, values = read_ac(folder / "blocks_ac.txt")
    return block_fit(frequency, values, ops, width, vdd, terms)


def model_body(folder, model_path, bench="pulse"):
    """A bench's circuit (without its control) around the model file model_path.

    The tube network comes without the node sets on transistor nodes, and the
    bench's own node sets and the operating point's start (benches/op.inc) go too.
    """
    tube_for_model(folder)
    body = deck.bench_body(bench).replace(deck.channel_without_includes(), f".include {model_path}")
    body = re.sub(r"(?is)^\.control.*?^\.endc\s*$", "", body, flags=re.M)
    body = body.replace(f".include {deck.ROOT / 'benches' / 'tube.inc'}", ".include tube_model.inc")
    body = body.replace(f".include {deck.ROOT / 'benches' / 'op.inc'}", "")
    return "\n".join(line for line in body.split("\n") if not re.match(r"(?i)\s*\.nodeset", line))


def pulse_control(name, extra=()):
    lines = list(extra) + ["op"]
    for index, step in enumerate(STEPS, start=1):
        lines += [f"alter @vinj[pwl] = [ 0 0 100n 0 102n {-step} ]",
                  "tran 0.1n 400n 0 0.5n",
                  "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let current = i(vqsense)", "let inj = v(inj)",
                  "set wr_vecnames", "set wr_singlescale",
                  f"wrdata {name}{index}.txt shaper current inj"]
    return lines


def pulse_measure(table):
    """(charge, signed peak, peaking time) of one pulse file, as the pulse bench measures them."""
    return post.pulse_figures(table, 100e-9, 400e-9, (90e-9, 400e-9), (40e-9, 95e-9))


def pulse_series(folder, name, count=len(STEPS)):
    """(charges, peaks, peaking times) of the pulse files NAME1.txt ... NAMEcount.txt."""
    rows = [pulse_measure(measure.read_table(folder / f"{name}{index}.txt", ["time", "shaper", "current", "inj"]))
            for index in range(1, count + 1)]
    return tuple(list(column) for column in zip(*rows))


def sensitivity(folder, name):
    """(slope in V/fC, peaking time at 30 fC in s) from the four pulse files."""
    charges, peaks, times = pulse_series(folder, name)
    slope, _, _ = measure.linear_fit(charges, peaks)
    return slope, times[1]


def model_parameters():
    """The parameter defaults of the Verilog-A file, by name."""
    if not VERILOG_A.is_file():
        raise MeasureError(f"{VERILOG_A}: no model file")
    found = dict(re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", VERILOG_A.read_text()))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"model file lacks parameters {missing}")
    return {name: float(found[name]) for name in PARAMETERS}


def agreement(model_slope, transistor_slope):
    """(error magnitude, signed error) in %, the model against the transistors."""
    if transistor_slope == 0 or model_slope == 0:
        raise MeasureError("a sensitivity of zero")
    if (model_slope > 0) != (transistor_slope > 0):
        raise MeasureError("model and transistor sensitivities differ in sign")
    signed = (model_slope / transistor_slope - 1) * 100
    return abs(signed), signed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, header, netlist = deck.environment("medrik.model", argv)
    try:
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI}: not built (make model)")
        parameters, errors = fit_blocks(folder, header, netlist)
        model_path = write_model(folder, parameters)
        transistor = folder / "pulse_transistor.sp"
        transistor.write_text(deck.compose("model bench, transistor channel", header, netlist,
                                           pulse_body(deck.channel_without_includes()),
                                           pulse_control("transistor")))
        deck.run_ngspice(folder, transistor, "transistor")
        model = folder / "pulse_model.sp"
        model.write_text(deck.compose("model bench, Verilog-A channel", header, "", model_body(folder, model_path),
                                      pulse_control("model", [f"pre_osdi {OSDI}"])))
        deck.run_ngspice(folder, model, "model")
        transistor_slope, transistor_peaking = sensitivity(folder, "transistor")
        model_slope, model_peaking = sensitivity(folder, "model")
        error, signed = agreement(model_slope, transistor_slope)
    except MeasureError as error:
        sys.exit(f"medrik.model: {error}")
    post.figure("sens_err_pct", error, "%")
    post.figure("sens_err_signed_pct", signed, "%")
    post.figure("sens_mv_fc", model_slope * 1e3, "mV/fC, model")
    post.figure("sens_transistor_mv_fc", transistor_slope * 1e3, "mV/fC, transistor channel")
    post.figure("tpeak_ns", model_peaking * 1e9, "ns at 30 fC, model")
    post.figure("tpeak_transistor_ns", transistor_peaking * 1e9, "ns at 30 fC, transistor channel")
    for name, error in errors.items():
        post.figure(f"fit_err_{name}_pct", 100 * error, "% largest relative error in the fitted band")
    for name, value in parameters.items():
        post.figure(f"param_{name}", value)


if __name__ == "__main__":
    main()
