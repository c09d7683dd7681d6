# ----------------------------------------------------------------------------
# medrik/post.py   figures of each bench from its waveform files
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from medrik import measure
from medrik import noise as noise_spectra
from medrik.measure import MeasureError

CLOCK_PERIOD = 100e-9
LOGIC_LEVEL_FRACTION = 0.5
RELEASE_TOLERANCE = 20e-9     # s between RSTN's scheduled release and its edge at the pin


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"   $ {unit}" if unit else ""))


# ---------------------------------------------------------------- pulse shapes
def pulse_figures(table, start, stop, inject_window, base_window):
    """(charge in fC, signed peak in V, peaking time in s) of one injection."""
    t = table["time"]
    charge = -measure.injected_charge(t, table["current"], *inject_window) * 1e15
    if charge <= 0:
        raise MeasureError(f"injected charge {charge:.4g} fC is not of the tube's (negative) sign")
    peak, peak_time = measure.leading_peak(t, table["shaper"], base_window, start, stop)
    midpoint = measure.edge_midpoint(t, table["inj"], inject_window[0], start + 20e-9)
    return charge, peak, peak_time - midpoint


def cell_sources(folder):
    """Where the run's cells come from, by the header lines of the cells file that signoff writes beside the deck."""
    path = folder / "cells.spice"
    if not path.is_file():
        return "cells not recorded in the run folder"
    text = path.read_text(errors="replace")
    drawn = sorted(set(re.findall(r"(?m)^\*\s*(\w+), extracted\b", text)))
    cells = sorted(set(re.findall(r"(?im)^\.subckt\s+(\S+)", text)))
    if not cells:
        raise MeasureError(f"{path}: holds no subcircuit")
    if not drawn:
        return "schematic"
    return f"extracted {' and '.join(drawn)}, schematic elsewhere"


def pulse(folder):
    """Sensitivity, nonlinearity and peaking time from four injections."""
    charges, peaks, times = [], [], []
    for index in range(1, 5):
        table = measure.read_table(folder / f"pulse{index}.txt", ["time", "shaper", "current", "inj"])
        charge, peak, peaking = pulse_figures(table, 100e-9, 400e-9, (90e-9, 400e-9), (40e-9, 95e-9))
        charges.append(charge)
        peaks.append(peak)
        times.append(peaking)
        print(f"* injection {index}: {charge:.3f} fC, peak {peak * 1e3:.2f} mV, peaking {peaking * 1e9:.2f} ns")
    slope, intercept, nonlinearity = measure.linear_fit(charges, peaks)
    figure("sens_mv_fc", slope * 1e3, f"mV/fC, {cell_sources(folder)}")
    figure("nonlin_pct", nonlinearity, "% of full scale")
    for peaking in times:
        figure("tpeak_ns", peaking * 1e9, "ns")
    print(f"* fit intercept {intercept * 1e3:.3f} mV")


# ---------------------------------------------------------------- noise
def read_scalars(path):
    """name = value lines written by a deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]!r}") from None
    if not values:
        raise MeasureError(f"{path}: empty")
    return values


# The preamps' bias lines: the whole bias block, and each preamp's devices whose channel (or, for a
# resistor, either end) is on the bias input, the PMOS gate and cascode-gate references and their
# degenerations; the filter resistor from the gate reference to the filtered gate counts too. The
# loads, whose gates sit on those lines, are the amplifier's own. Devices are picked by their nets,
# since an extraction renumbers them.
BIAS_BLOCK = r"^xdut\.xbias\."
BIAS_NETS = {"ib", "pgate_reference", "pgate_source", "pcascode", "pcascode_source"}
TERMINATION = (r"^rterm$",)
PREAMPS = r"^xdut\.xp[ad]\."
SPECTRA_AGREEMENT = 0.02


def preamp_noise_devices(folder):
    """(bias-line devices, input devices) of the preamp, by instance name, from the run's cells."""
    from medrik import netlist
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no cells file, so the preamp's devices cannot be told apart")
    cells = netlist.subcircuits(path.read_text(errors="replace"))
    if "preamp" not in cells:
        raise MeasureError(f"{path}: no subcircuit preamp")
    bias, inputs = [], []
    for line in cells["preamp"].lines:
        if line[0] not in "xX":
            continue
        name, nets, model, _ = netlist.instance_parts(line)
        nets = [net.lower() for net in nets]
        if model in netlist.MOS_MODELS:
            drain, gate, source = nets[:3]
            if {drain, source} & BIAS_NETS:
                bias.append(name.lower())
            elif gate == "in" and source == "vss" and drain != "vss":
                inputs.append(name.lower())
        elif model == "rppd" and ({nets[0], nets[1]} & BIAS_NETS):
            bias.append(name.lower())
    if not bias or not inputs:
        raise MeasureError(f"{path}: the preamp shows {len(bias)} bias-line and {len(inputs)} input devices")
    return bias, inputs


def noise(folder):
    """ENC and the decision noise with CAL, estimates from .noise, with the largest contributors."""
    values = read_scalars(folder / "noise_values.txt")
    for name in ("onoise_shaper", "onoise_cal", "gain_da4"):
        if name not in values:
            raise MeasureError(f"noise_values.txt has no {name}")
    table = measure.read_table(folder / "noise_pulse.txt", ["time", "shaper", "current", "inj"])
    charge, peak, _ = pulse_figures(table, 100e-9, 400e-9, (90e-9, 400e-9), (40e-9, 95e-9))
    sensitivity = peak / charge
    if values["gain_da4"] <= 0:
        raise MeasureError("DA4 gain is not positive")

    names, data = noise_spectra.read_raw(folder / "noise_shaper.raw")
    frequency, total, devices = noise_spectra.device_spectra(names, data)
    power, powers = noise_spectra.contributions(frequency, total, devices)
    rms = np.sqrt(power)
    if abs(rms / values["onoise_shaper"] - 1) > SPECTRA_AGREEMENT:
        raise MeasureError(f"integrated spectra give {rms:.4g} V rms against {values['onoise_shaper']:.4g} V from .noise")

    bias, inputs = preamp_noise_devices(folder)
    bias_lines = (BIAS_BLOCK, *(PREAMPS + re.escape(name) + r"\." for name in bias))
    input_devices = tuple(r"^xdut\.xpa\." + re.escape(name) + r"\." for name in inputs)
    shares = [noise_spectra.share(powers, patterns, power) for patterns in (bias_lines, TERMINATION, input_devices)]

    figure("enc_fc", values["onoise_shaper"] / sensitivity, "fC rms, estimate from .noise")
    figure("cal_noise_fc", values["onoise_cal"] / values["gain_da4"] / sensitivity, "fC rms, estimate from .noise")
    figure("bias_share_pct", shares[0], "% of output noise power, preamp bias lines, estimate from .noise")
    figure("termination_share_pct", shares[1], "% of output noise power, estimate from .noise")
    figure("input_share_pct", shares[2], "% of output noise power, estimate from .noise")
    for rank, (name, part, members) in enumerate(noise_spectra.largest(powers, 3), start=1):
        count = f", {members} devices" if members > 1 else ""
        print(f"* contributor {rank}: {name}{count}, {100 * part / power:.1f}% of the output noise power")
    print(f"* sensitivity {sensitivity * 1e3:.3f} mV/fC from {charge:.2f} fC; "
          f"output noise {values['onoise_shaper'] * 1e3:.4f} mV rms, spectra integrated {rms * 1e3:.4f} mV rms")


# ---------------------------------------------------------------- recovery
def recovery_figures(t, shaper, start=100e-9, base=(40e-9, 95e-9)):
    """(tail %, early tail %, peak in V) after an ion-tail pulse that starts at `start`."""
    peak = measure.largest_excursion(t, shaper, base, start, start + 400e-9)
    if peak <= 0:
        raise MeasureError("the ion-tail pulse gives no excursion at the shaper")
    tail = measure.largest_excursion(t, shaper, base, start + 500e-9, start + 1500e-9)
    early = measure.largest_excursion(t, shaper, base, start + 500e-9, start + 700e-9)
    return 100 * tail / peak, 100 * early / peak, peak


def recovery(folder):
    """Tail after the ion-tail pulse, as a share of the peak."""
    table = measure.read_table(folder / "recovery.txt", ["time", "shaper"])
    tail, early, peak = recovery_figures(table["time"], table["shaper"])
    figure("tail_pct", tail, "% of peak")
    figure("tail_early_pct", early, "% of peak")
    print(f"* peak {peak * 1e3:.2f} mV")


# ---------------------------------------------------------------- calibration
def logic_edges(t, v, high, start, stop, rising=True):
    level = LOGIC_LEVEL_FRACTION * high
    return [time for time, edge in measure.crossings(t, v, level, start, stop) if edge == rising]


def reset_release(t, rstn, vddd, times):
    """Time of RSTN's one rising edge, which must fall at the deck's scheduled release."""
    release = logic_edges(t, rstn, vddd, t[0], t[-1])
    if len(release) != 1:
        raise MeasureError(f"RSTN rises {len(release)} times")
    if abs(release[0] - times["release"]) > RELEASE_TOLERANCE:
        raise MeasureError(f"RSTN rises at {release[0] * 1e6:.4g} us, not at its scheduled {times['release'] * 1e6:.4g} us")
    return release[0]


def calib(folder):
    """Offset before trim, residual after it, and the calibration's length."""
    table = measure.read_table(folder / "calib.txt", ["time", "threshold", "comp", "rstn", "done", "shaper", "current", "inj"])
    times = read_scalars(folder / "calib_times.txt")
    t = table["time"]
    vddd = float(np.max(table["rstn"]))
    if vddd <= 0:
        raise MeasureError("RSTN never rises")
    charge, peak, _ = pulse_figures(
        {"time": t, "shaper": table["shaper"], "current": table["current"], "inj": table["inj"]},
        times["pulse"], times["pulse"] + 300e-9, (times["pulse"] - 10e-9, times["end"]), (times["pulse"] - 60e-9, times["pulse"] - 5e-9))
    sensitivity = peak / charge
    # in reset the threshold ramps down first, then up; after DONE up first, then down
    pre, _, _ = measure.trip_point(t, table["threshold"], table["comp"], LOGIC_LEVEL_FRACTION * vddd,
                                   (times["pre_turn"], times["pre_end"]), (times["pre_start"], times["pre_turn"]))
    post, _, _ = measure.trip_point(t, table["threshold"], table["comp"], LOGIC_LEVEL_FRACTION * vddd,
                                    (times["post_up"], times["post_down"]), (times["post_down"], times["post_end"]))
    release = reset_release(t, table["rstn"], vddd, times)
    done = logic_edges(t, table["done"], vddd, t[0], times["post_up"])
    if len(done) != 1:
        raise MeasureError(f"DONE rises {len(done)} times before the residual trip (calibration did not finish)")
    figure("offset_pre_fc", pre / sensitivity, "fC, threshold trip in reset over sensitivity")
    figure("residual_fc", abs(post) / sensitivity, "fC, magnitude of the threshold trip after DONE over sensitivity")
    figure("residual_signed_fc", post / sensitivity, "fC, threshold trip after DONE over sensitivity, signed")
    figure("cal_cycles", (done[0] - release) / CLOCK_PERIOD, "cycles of 100 ns")
    print(f"* trips {pre * 1e3:.3f} mV before, {post * 1e3:.3f} mV after; sensitivity {sensitivity * 1e3:.3f} mV/fC")


# ---------------------------------------------------------------- whole channel
FIRE_WITHIN = 22e-9           # s from the 30 fC injection to COMP's rise
FALL_WITHIN = 200e-9          # s from the 30 fC injection to COMP's fall
QUIET_BEFORE = 500e-9         # s of quiet input watched before the 30 fC injection


def channel_verdict(t, comp, level, big, end):
    """Reasons why COMP fails the channel's job around one 30 fC injection at big; empty when it works.

    COMP must be low before the injection, rise once within FIRE_WITHIN, fall once within
    FALL_WITHIN, and stay low from then to the end (the 3 fC pulse and the quiet input).
    """
    start = big - QUIET_BEFORE
    edges = measure.crossings(t, comp, level, start, end)
    rises = [time - big for time, rising in edges if rising]
    falls = [time - big for time, rising in edges if not rising]
    _, window = measure._window(t, comp, start, big)
    _, after = measure._window(t, comp, big + FALL_WITHIN, end)
    reasons = []
    if np.any(window > level):
        reasons.append("COMP is high on the quiet input before the 30 fC pulse")
    fired = [time for time in rises if 0 <= time <= FIRE_WITHIN]
    if len(fired) != 1:
        reasons.append(f"30 fC pulse: COMP rose {len(fired)} times within {FIRE_WITHIN * 1e9:g} ns of the injection "
                       f"(rises at {[round(x * 1e9, 2) for x in rises if x >= 0]} ns)")
    fell = [time for time in falls if fired and fired[0] < time <= FALL_WITHIN]
    if len(fell) != 1:
        reasons.append(f"30 fC pulse: COMP fell {len(fell)} times within {FALL_WITHIN * 1e9:g} ns of the injection "
                       f"(falls at {[round(x * 1e9, 2) for x in falls if x >= 0]} ns)")
    if np.any(after > level):
        high = t[(t >= big + FALL_WITHIN) & (t <= end)][after > level]
        reasons.append(f"COMP is high where the input is quiet or below threshold, first at {high[0] * 1e6:.4f} us")
    stray = [time for time in rises if not 0 <= time <= FIRE_WITHIN]
    if stray:
        reasons.append(f"COMP rose where it must not: {[round((big + x) * 1e6, 4) for x in stray]} us")
    return reasons, (fired[0] if fired else None), (fell[0] if fell else None)


def channel(folder):
    """1 when the channel calibrates, fires once on 30 fC and falls again, and stays quiet otherwise."""
    table = measure.read_table(folder / "channel.txt", ["time", "comp", "done", "rstn", "inj"])
    times = read_scalars(folder / "channel_times.txt")
    for name in ("release", "big", "small", "end"):
        if name not in times:
            raise MeasureError(f"channel_times.txt has no {name}")
    t = table["time"]
    vddd = float(table["rstn"][-1])
    if vddd <= 0:
        raise MeasureError("RSTN is low at the end of the run")
    reset_release(t, table["rstn"], vddd, times)
    done = logic_edges(t, table["done"], vddd, t[0], times["big"])
    big = measure.edge_midpoint(t, table["inj"], times["big"] - 10e-9, times["big"] + 20e-9)
    small = measure.edge_midpoint(t, table["inj"], times["small"] - 10e-9, times["small"] + 20e-9)
    if not big + FALL_WITHIN < small < times["end"]:
        raise MeasureError("the 3 fC pulse does not lie between the 30 fC pulse's window and the end of the run")
    reasons, rise, fall = channel_verdict(t, table["comp"], LOGIC_LEVEL_FRACTION * vddd, big, times["end"])
    if len(done) != 1:
        reasons.insert(0, f"calibration: DONE rose {len(done)} times before the first pulse")
    for reason in reasons:
        print(f"* {reason}")
    if rise is not None:
        print(f"* 30 fC pulse: COMP rose {rise * 1e9:.2f} ns after the injection"
              + (f" and fell {fall * 1e9:.2f} ns after it" if fall is not None else ""))
    figure("works", 0 if reasons else 1)


# ---------------------------------------------------------------- supply
def supply(folder):
    """Mean VDDA plus VDDD current over 1 us of a quiet transient after calibration."""
    table = measure.read_table(folder / "supply.txt", ["time", "idda", "iddd", "done", "rstn"])
    times = read_scalars(folder / "supply_times.txt")
    t = table["time"]
    vddd = float(table["rstn"][-1])
    reset_release(t, table["rstn"], vddd, times)
    done = logic_edges(t, table["done"], vddd, t[0], times["quiet"])
    if len(done) != 1:
        raise MeasureError("calibration did not finish before the quiet window")
    window = (times["quiet"], times["quiet"] + 1e-6)
    analog = measure.baseline(t, table["idda"], *window)
    digital = measure.baseline(t, table["iddd"], *window)
    if analog <= 0 or digital < 0:
        raise MeasureError(f"supply currents of the wrong sign: VDDA {analog:.4g} A, VDDD {digital:.4g} A")
    figure("idd_ma", (analog + digital) * 1e3, "mA, VDDA plus VDDD")
    print(f"* VDDA {analog * 1e3:.4f} mA, VDDD {digital * 1e3:.4f} mA")


# ---------------------------------------------------------------- start-up
# band of each watched node around its operating point; the DAC's gate within 1 mV holds its
# unit current within about 2%
STARTUP_BANDS = {"in": 2e-3, "inb": 2e-3, "papd": 2e-3, "cm2": 10e-3, "cm3": 10e-3, "cm4": 10e-3, "dacgate": 1e-3}
CURRENT_BAND = 0.02           # of the operating point's supply current
SHOWN_SETTLED = 1e-6          # s that a node must stay in its band before the run ends


def settle_time(t, v, target, band, end):
    """Last time v lies outside target +- band; the run must show it inside for SHOWN_SETTLED before end."""
    v = np.asarray(v, float)
    outside = np.nonzero(np.abs(v - target) > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = int(outside[-1])
    settled = float(t[min(last + 1, len(t) - 1)])
    if settled > end - SHOWN_SETTLED:
        raise MeasureError(f"not settled within the run: {v[last] - target:+.4g} from its operating point "
                           f"{target:.4g} (band +-{band:g}) at {t[last] * 1e6:.4g} us")
    return settled


def startup(folder):
    """Time from the start of the supply ramp until every watched node sits at the deck's own operating point."""
    table = measure.read_table(folder / "startup.txt", ["time", *STARTUP_BANDS, "idda"])
    times = read_scalars(folder / "startup_times.txt")
    reference = read_scalars(folder / "startup_op.txt")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no simulator log, so the operating point cannot be checked")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("the operating point fell back on a transient start, so it is no reference")
    for name in ("ramp", "end"):
        if name not in times:
            raise MeasureError(f"startup_times.txt has no {name}")
    t = table["time"]
    if t[-1] < times["end"] * 0.999:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:.4g} us, before its scheduled end")
    bands = dict(STARTUP_BANDS, idda=None)
    worst = 0.0
    for name, band in bands.items():
        if name not in reference:
            raise MeasureError(f"startup_op.txt has no {name}")
        if band is None:
            if reference[name] <= 0:
                raise MeasureError("the operating point draws no supply current")
            band = CURRENT_BAND * reference[name]
        settled = settle_time(t, table[name], reference[name], band, times["end"])
        print(f"* {name}: operating point {reference[name]:.6g}, within +-{band:.3g} from {settled * 1e6:.3f} us")
        worst = max(worst, settled)
    figure("settle_us", (worst - times["ramp"]) * 1e6, "us from the start of the supply ramp")


# ---------------------------------------------------------------- overload
FOLLOW_PEAK_WINDOW = 100e-9
BASE_BEFORE = (60e-9, 5e-9)
CLEAN_RATIO = 0.1


def peak_after(t, shaper, at):
    """Largest rise of the shaper within 100 ns of `at`, from the 55 ns before it."""
    base = measure.baseline(t, shaper, at - BASE_BEFORE[0], at - BASE_BEFORE[1])
    _, window = measure._window(t, shaper, at, at + FOLLOW_PEAK_WINDOW)
    return float(np.max(window) - base)


def high_at(t, comp, level, at):
    return float(np.interp(at, t, comp)) > level


def overload_schedule(times):
    """Lone 30 fC time, follow delay, end, and the (time, nominal charge) of each large charge."""
    for name in ("lone", "follow", "stop"):
        if name not in times:
            raise MeasureError(f"overload_times.txt has no {name}")
    events = []
    index = 1
    while f"event{index}" in times or f"charge{index}" in times:
        if f"event{index}" not in times or f"charge{index}" not in times:
            raise MeasureError(f"overload_times.txt has only one of event{index} and charge{index}")
        events.append((times[f"event{index}"], times[f"charge{index}"]))
        index += 1
    if not events:
        raise MeasureError("overload_times.txt names no large charge")
    if any(later[0] <= earlier[0] for earlier, later in zip(events, events[1:])):
        raise MeasureError("the large charges are not in time order")
    if not times["lone"] < events[0][0] or not events[-1][0] + times["follow"] < times["stop"]:
        raise MeasureError("the lone 30 fC, the large charges and their follow-ups do not fit the run")
    return times["lone"], times["follow"], times["stop"], events


PREAMP_SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "preamp.sp"
PREAMP_PORTS = {"in": "in", "out": "out", "ib": "ib", "ibf": "ibf", "vdda": "vdda"}


def device_stress(table, devices):
    """Largest drain-source and gate-source voltages over the run, as (volts, device, time) each.

    The gate-source voltage is taken against the channel end that acts as the source at each
    instant (the lower for NMOS, the higher for PMOS), so a device driven backwards counts too.
    """
    t = table["time"]

    def net(name):
        if name in ("vss", "0"):
            return np.zeros_like(t)
        column = PREAMP_PORTS.get(name, f"v(xdut.xpa.{name})")
        if column not in table:
            raise MeasureError(f"overload_preamp.txt has no voltage of the preamp's net {name}")
        return table[column]

    if not devices:
        raise MeasureError("the preamp has no transistors to watch")
    drain_source, gate_source = [], []
    for device in devices:
        drain, gate, source = net(device.drain), net(device.gate), net(device.source)
        if device.kind == "n":
            control = gate - np.minimum(drain, source)
        else:
            control = np.maximum(drain, source) - gate
        for values, found in ((np.abs(drain - source), drain_source), (np.abs(control), gate_source)):
            index = int(np.argmax(values))
            found.append((float(values[index]), device.name, float(t[index])))
    return max(drain_source), max(gate_source)


def preamp_devices():
    from medrik import netlist
    cells = netlist.subcircuits(PREAMP_SCHEMATIC.read_text())
    if "preamp" not in cells:
        raise MeasureError(f"{PREAMP_SCHEMATIC} has no subcircuit preamp")
    return netlist.transistors(cells["preamp"].lines)


def overload(folder):
    """COMP pulses after each large charge and after the 30 fC that follows it; the preamp's device stress."""
    table = measure.read_table(folder / "overload.txt", ["time", "shaper", "comp", "logic", "current", "inj"])
    lone, follow, stop, events = overload_schedule(read_scalars(folder / "overload_times.txt"))
    t, shaper, comp = table["time"], table["shaper"], table["comp"]
    vddd = float(np.median(table["logic"]))
    if vddd <= 0:
        raise MeasureError("the logic supply is not positive")
    level = LOGIC_LEVEL_FRACTION * vddd

    edges = logic_edges(t, comp, vddd, t[0], t[-1])

    def rises(start, stop_time):
        return sum(1 for time in edges if start <= time < stop_time)

    def charge(start, stop_time):
        value = -measure.injected_charge(t, table["current"], start - 10e-9, stop_time - 10e-9) * 1e15
        if value <= 0:
            raise MeasureError(f"the injection at {start:.4g} s is not of the tube's (negative) sign")
        return value

    reference = peak_after(t, shaper, lone)
    if reference <= 0:
        raise MeasureError("the lone 30 fC gives no rise at the shaper")
    figure("pulses_lone", rises(lone, events[0][0]), "COMP rising edges, lone 30 fC")
    print(f"* lone: {charge(lone, events[0][0]):.2f} fC, shaper peak {reference * 1e3:.2f} mV")

    clean_up_to = 0.0
    ladder_clean = True
    for number, (start, nominal) in enumerate(events):
        after = start + follow
        end = events[number + 1][0] if number + 1 < len(events) else stop
        name = f"{nominal:.0f}"
        pulses = rises(start, after)
        followers = rises(after, end)
        ratio = peak_after(t, shaper, after) / reference
        busy = high_at(t, comp, level, after)
        figure(f"pulses_{name}", pulses, f"COMP rising edges from the {name} fC charge to the 30 fC")
        figure(f"follow_{name}", followers, "COMP rising edges from the 30 fC on")
        figure(f"second_ratio_{name}", ratio, "shaper peak of the 30 fC over the lone one's")
        print(f"* {name}: {charge(start, after):.1f} fC, then {charge(after, end):.2f} fC"
              + ("; COMP still high at the 30 fC" if busy else ""))
        clean = pulses == 1 and followers == 1 and not busy and abs(ratio - 1) <= CLEAN_RATIO
        if ladder_clean and clean:
            clean_up_to = nominal
        ladder_clean = ladder_clean and clean
    figure("max_single_fc", clean_up_to, "fC, largest charge of the ladder up to which each gives one pulse and a clean 30 fC")
    if ladder_clean:
        print("* every charge of the ladder was clean: max_single_fc is a lower bound")

    stress = measure.read_table(folder / "overload_preamp.txt", ["time"])
    if stress["time"][0] > t[0] or stress["time"][-1] < t[-1]:
        raise MeasureError("overload_preamp.txt does not cover the run")
    (ds, ds_device, ds_time), (gs, gs_device, gs_time) = device_stress(stress, preamp_devices())
    figure("vds_max_v", ds, "V, largest drain-source voltage of the preamp's devices over the ladder")
    figure("vgs_max_v", gs, "V, largest gate-source voltage of the preamp's devices over the ladder")
    print(f"* drain-source {ds:.3f} V at {ds_device}, {ds_time * 1e6:.4f} us; "
          f"gate-source {gs:.3f} V at {gs_device}, {gs_time * 1e6:.4f} us")


BENCHES = {"pulse": pulse, "noise": noise, "recovery": recovery, "calib": calib,
           "channel": channel, "supply": supply, "startup": startup, "overload": overload}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m medrik.post {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"medrik.post {argv[0]}: no run folder (give one or set SIGNOFF_DIR)")
    try:
        BENCHES[argv[0]](folder)
    except MeasureError as error:
        sys.exit(f"medrik.post {argv[0]}: {error}")


if __name__ == "__main__":
    main()
