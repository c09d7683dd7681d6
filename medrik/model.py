# ----------------------------------------------------------------------------
# medrik/model.py   channel model against the transistor chain
# ----------------------------------------------------------------------------
"""Model bench: the Verilog-A channel against the transistor channel on the pulse.

Runs as a signoff command bench. Both channels get the pulse bench's stimulus
(benches/pulse.sp: tube network, 10/30/55/80 fC through 50 fF) and are
measured the same way, the least-squares slope of the signed DA3 differential
peak against the injected charge (medrik.post.pulse_figures).

Figures: sens_err_pct = |model / transistor - 1| * 100, sens_err_signed_pct,
sens_mv_fc (model), sens_transistor_mv_fc, tpeak_ns and tpeak_transistor_ns
(at 30 fC), and the model's parameters as the model file sets them.

    python3 -m medrik.model [FOLDER]
"""
import re
import sys

from medrik import deck, measure, post
from medrik.measure import MeasureError

MODEL = deck.ROOT / "model" / "medrik_channel.sp"
OSDI = deck.ROOT / "build" / "model" / "medrik_channel.osdi"
VERILOG_A = deck.ROOT / "model" / "medrik_channel.va"
STEPS = (0.2, 0.6, 1.1, 1.6)          # V on the 50 fF injection capacitor
PARAMETERS = ("rf", "cf", "a0", "fa", "g2", "tz", "tp", "g3", "t3", "t3o", "g4", "lsb")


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


def fit_blocks(folder, header, netlist):
    """The model's parameters at this corner, from the block decks (not yet: the file's defaults)."""
    return model_parameters()


def model_body(folder, model_path):
    """The pulse circuit around the model file model_path."""
    tube_for_model(folder)
    body = pulse_body(f".include {model_path}")
    body = body.replace(f".include {deck.ROOT / 'benches' / 'tube.inc'}", ".include tube_model.inc")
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


def sensitivity(folder, name):
    """(slope in V/fC, peaking time at 30 fC in s) from the four pulse files."""
    charges, peaks, times = [], [], []
    for index in range(1, len(STEPS) + 1):
        table = measure.read_table(folder / f"{name}{index}.txt", ["time", "shaper", "current", "inj"])
        charge, peak, peaking = post.pulse_figures(table, 100e-9, 400e-9, (90e-9, 400e-9), (40e-9, 95e-9))
        charges.append(charge)
        peaks.append(peak)
        times.append(peaking)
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
        parameters = fit_blocks(folder, header, netlist)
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
    for name, value in parameters.items():
        post.figure(f"param_{name}", value)


if __name__ == "__main__":
    main()
